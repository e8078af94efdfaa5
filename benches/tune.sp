* tune: every bank code at both vtune ends in one run

.include spice/stiltstack.spice
.include spice/core.spice
.include spice/coils.spice

vdd vdd 0 {vdd}
iiref vdd iref 10u
xcell vdd 0 en iref pwr0 pwr1 bank0 bank1 bank2 bank3 div0 div1 div2 vtune vmod rfout stiltstack
rload rfout 0 50

.include spice/codes.spice
.param pcode=3
.param div={divcode(pcode)}

* enable, power code and its divider code
ven en_drive 0 pwl(0 0 10n 0 10.1n {vdd})
ren en_drive en 1k
vpwr0 pwr0_drive 0 {vdd*(pcode-2*floor(pcode/2))}
rpwr0 pwr0_drive pwr0 1k
vpwr1 pwr1_drive 0 {vdd*floor(pcode/2)}
rpwr1 pwr1_drive pwr1 1k
vdiv0 div0_drive 0 {vdd*(div-2*floor(div/2))}
rdiv0 div0_drive div0 1k
vdiv1 div1_drive 0 {vdd*(floor(div/2)-2*floor(div/4))}
rdiv1 div1_drive div1 1k
vdiv2 div2_drive 0 {vdd*floor(div/4)}
rdiv2 div2_drive div2 1k

* vmod at the steepest point of the gfsk varactor
vvmod vmod_drive 0 1.05
rvmod vmod_drive vmod 1k

* start-up kick, 1 fC into one tank node
ikick 0 xcell.xc.tp pulse(0 1u 20n 100p 100p 0.9n 1)

* after 500 ns of start-up at code 0, each bank code holds 160 ns at vtune low, then 160 ns at vtune high;
* the largest bank steps need about 100 ns to recover at cold
vvtune vtune_drive 0 pulse(0.3 {vdd-0.3} 659.95n 100p 100p 159.9n 320n)
vbank0 bank0_drive 0 pulse(0 {vdd} 819.95n 100p 100p 319.9n 640n)
vbank1 bank1_drive 0 pulse(0 {vdd} 1139.95n 100p 100p 639.9n 1280n)
vbank2 bank2_drive 0 pulse(0 {vdd} 1779.95n 100p 100p 1279.9n 2560n)
vbank3 bank3_drive 0 pulse(0 {vdd} 3059.95n 100p 100p 2559.9n 5120n)
rbank0 bank0_drive bank0 1k
rbank1 bank1_drive bank1 1k
rbank2 bank2_drive bank2 1k
rbank3 bank3_drive bank3 1k
rvtune vtune_drive vtune 1k

.control
set num_threads=1
save v(xcell.xc.tp) v(xcell.xc.tn) v(bank0_drive) v(bank1_drive) v(bank2_drive) v(bank3_drive) v(vtune_drive)
tran 10p 5.62u 0 10p

let tank = v(xcell.xc.tp) - v(xcell.xc.tn)
let bank0 = v(bank0_drive)
let bank1 = v(bank1_drive)
let bank2 = v(bank2_drive)
let bank3 = v(bank3_drive)
let vtune = v(vtune_drive)
set wr_singlescale
set wr_vecnames
wrdata tune_waves.txt tank bank0 bank1 bank2 bank3 vtune
.endc

.end
