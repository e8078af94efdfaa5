stiltstack settle: output amplitude from enable at power code {pcode}
.include spice/stiltstack.spice
.include spice/core.spice
.include spice/coils.spice

.include spice/codes.spice

.param pcode=3
.param div={divcode(pcode)}
.param vtune_mid={vdd/2} vmod_mid=1.05 bank_mid=8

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
vb0 b0_s 0 {vdd*(bank_mid-2*floor(bank_mid/2))}
rb0 b0_s bank0 1k
vb1 b1_s 0 {vdd*(floor(bank_mid/2)-2*floor(bank_mid/4))}
rb1 b1_s bank1 1k
vb2 b2_s 0 {vdd*(floor(bank_mid/4)-2*floor(bank_mid/8))}
rb2 b2_s bank2 1k
vb3 b3_s 0 {vdd*floor(bank_mid/8)}
rb3 b3_s bank3 1k
vtn vt_s 0 {vtune_mid}
rtn vt_s vtune 1k
vmd vm_s 0 {vmod_mid}
rmd vm_s vmod 1k

* the only start-up stimulus: 1 fC into one tank node at the enable edge
ikick 0 xcell.xc.tp pulse(0 10u 10n 10p 10p 80p 1)

xcell vdd 0 en iref pwr0 pwr1 bank0 bank1 bank2 bank3 div0 div1 div2 vtune vmod rfout stiltstack

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(rfout)
tran 25p 2010n 0 25p
let rfout = v(rfout)
wrdata settle.txt rfout
.endc
.end
