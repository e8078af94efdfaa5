stiltstack gfsk: frequency deviation of the modulation varactor at plus and minus 0.2 V on vmod
.include spice/stiltstack.spice
.include spice/core.spice
.include spice/coils.spice

.include spice/codes.spice

* the code that tx chooses at tt, held at every corner
.param pcode=3 bank=9
.param div={divcode(pcode)}
.param vtune_mid={vdd/2} vmod_mid=1.05 vmod_step=0.2

vsup vdd 0 {vdd}
iref vdd iref 10u
rload rfout 0 50

* control pins through 1 kohm with 100 ps edges
ven en_s 0 pwl(0 0 10n 0 10.1n {vdd})
ren en_s en 1k
vp0 p0_s 0 {vdd*(pcode-2*floor(pcode/2))}
rp0 p0_s pwr0 1k
vp1 p1_s 0 {vdd*floor(pcode/2)}
rp1 p1_s pwr1 1k
vd0 d0_s 0 {vdd*(div-2*floor(div/2))}
rd0 d0_s div0 1k
vd1 d1_s 0 {vdd*(floor(div/2)-2*floor(div/4))}
rd1 d1_s div1 1k
vd2 d2_s 0 {vdd*floor(div/4)}
rd2 d2_s div2 1k
vb0 b0_s 0 {vdd*(bank-2*floor(bank/2))}
rb0 b0_s bank0 1k
vb1 b1_s 0 {vdd*(floor(bank/2)-2*floor(bank/4))}
rb1 b1_s bank1 1k
vb2 b2_s 0 {vdd*(floor(bank/4)-2*floor(bank/8))}
rb2 b2_s bank2 1k
vb3 b3_s 0 {vdd*floor(bank/8)}
rb3 b3_s bank3 1k
vtn vt_s 0 {vtune_mid}
rtn vt_s vtune 1k

* vmod at mid, 0.2 V up, 0.2 V down and at mid again, 300 ns each after 1.2 us of settling;
* the carrier still drifts slowly then, so the two mid holds are averaged
vmd vm_s 0 pwl(0 {vmod_mid} 1200n {vmod_mid} 1200.1n {vmod_mid+vmod_step} 1500n {vmod_mid+vmod_step}
+ 1500.1n {vmod_mid-vmod_step} 1800n {vmod_mid-vmod_step} 1800.1n {vmod_mid} 2100n {vmod_mid})
rmd vm_s vmod 1k

* start-up kick, 1 fC into one tank node
ikick 0 xcell.xc.tp pulse(0 10u 10n 10p 10p 80p 1)

xcell vdd 0 en iref pwr0 pwr1 bank0 bank1 bank2 bank3 div0 div1 div2 vtune vmod rfout stiltstack

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15

save v(rfout)
tran 20p 2100n 0 20p
let rfout = v(rfout)
wrdata gfsk.txt rfout
.endc
.end
