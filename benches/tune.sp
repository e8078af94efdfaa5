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

* 1 us of start-up at code 0 and vtune low, then each bank code holds 250 ns at vtune low and
* 250 ns at vtune high; the hold after each step is read for the tank's recovery
vvtune vtune_drive 0 pulse(0.3 {vdd-0.3} 1259.95n 100p 100p 249.9n 500n)
vbank0 bank0_drive 0 pulse(0 {vdd} 1509.95n 100p 100p 499.9n 1000n)
vbank1 bank1_drive 0 pulse(0 {vdd} 2009.95n 100p 100p 999.9n 2000n)
vbank2 bank2_drive 0 pulse(0 {vdd} 3009.95n 100p 100p 1999.9n 4000n)
vbank3 bank3_drive 0 pulse(0 {vdd} 5009.95n 100p 100p 3999.9n 8000n)
rbank0 bank0_drive bank0 1k
rbank1 bank1_drive bank1 1k
rbank2 bank2_drive bank2 1k
rbank3 bank3_drive bank3 1k
rvtune vtune_drive vtune 1k

.control
set num_threads=1
set numdgt=15
save v(xcell.xc.tp) v(xcell.xc.tn) v(bank0_drive) v(bank1_drive) v(bank2_drive) v(bank3_drive) v(vtune_drive)
tran 30p 9.01u 0 30p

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
