* tune: every bank code at both vtune ends in one run

.include spice/stiltstack.spice
.include spice/core.spice
.include spice/coils.spice

vdd vdd 0 {vdd}
iiref vdd iref 10u
xcell vdd 0 en iref pwr0 pwr1 bank0 bank1 bank2 div0 div1 div2 vtune vmod rfout stiltstack
rload rfout 0 50

* enable and fixed codes
ven en_drive 0 pwl(0 0 10n 0 10.1n {vdd})
ren en_drive en 1k
rpwr0 vdd pwr0 1k
rpwr1 vdd pwr1 1k
rdiv0 div0 0 1k
rdiv1 div1 0 1k
rdiv2 div2 0 1k
* vmod at the steepest point of the gfsk varactor
vvmod vmod_drive 0 1.05
rvmod vmod_drive vmod 1k

* start-up kick, 1 fC into one tank node
ikick 0 xcell.xc.tp pulse(0 1u 20n 100p 100p 0.9n 1)

* bank code and vtune steps, 150 ns a hold after 600 ns of start-up
vbank0 bank0_drive 0 pwl(0 0 750n 0 750.1n {vdd} 1050n {vdd} 1050.1n 0 1350n 0 1350.1n {vdd} 1650n {vdd} 1650.1n 0 1950n 0 1950.1n {vdd} 2250n {vdd} 2250.1n 0 2550n 0 2550.1n {vdd})
vbank1 bank1_drive 0 pwl(0 0 1050n 0 1050.1n {vdd} 1650n {vdd} 1650.1n 0 2250n 0 2250.1n {vdd})
vbank2 bank2_drive 0 pwl(0 0 1650n 0 1650.1n {vdd})
vvtune vtune_drive 0 pwl(0 0.3 600n 0.3 600.1n {vdd-0.3} 900n {vdd-0.3} 900.1n 0.3 1200n 0.3 1200.1n {vdd-0.3} 1500n {vdd-0.3} 1500.1n 0.3 1800n 0.3 1800.1n {vdd-0.3} 2100n {vdd-0.3} 2100.1n 0.3 2400n 0.3 2400.1n {vdd-0.3} 2700n {vdd-0.3} 2700.1n 0.3)
rbank0 bank0_drive bank0 1k
rbank1 bank1_drive bank1 1k
rbank2 bank2_drive bank2 1k
rvtune vtune_drive vtune 1k

.control
save v(xcell.xc.tp) v(xcell.xc.tn) v(bank0_drive) v(bank1_drive) v(bank2_drive) v(vtune_drive)
tran 10p 3u 0 10p

let tank = v(xcell.xc.tp) - v(xcell.xc.tn)
let bank0 = v(bank0_drive)
let bank1 = v(bank1_drive)
let bank2 = v(bank2_drive)
let vtune = v(vtune_drive)
set wr_singlescale
set wr_vecnames
wrdata tune_waves.txt tank bank0 bank1 bank2 vtune
.endc

.end
