stiltstack settle: output amplitude from enable at power code {pcode}, then a step into each loop
.include spice/stiltstack.spice
.include spice/core.spice
.include spice/coils.spice

.include spice/codes.spice

.param pcode=3
.param div={divcode(pcode)}
.param vtune_mid={vdd/2} vmod_mid=1.05 bank_mid=8
.param iref_scale=1

* steps=0 ends the run at 2050 ns, before the loop steps, for the rows that read settling alone
.param steps=1
.csparam with_steps={steps}

* loop steps: 3 uA moves V(tail) by about 6 mV and 1 uA moves V(ct) by about 10 mV at tt
.param step_vg=3u step_vgpa=1u

vsup vdd 0 {vdd}
iref vdd iref {10u*iref_scale}
* the reference source's own capacitance on the pin, none unless a row sets it
.param iref_pf=0
ciref iref 0 {iref_pf*1p}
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

* loop steps once the settling window has closed; vg and vgpa are nets of the outer cell,
* so xcell.xc.vg would be a new floating node
istep_vg 0 xcell.vg pulse(0 {step_vg} 2050n 100p 100p 10u 20u)
istep_vgpa 0 xcell.vgpa pulse(0 {step_vgpa} 2550n 100p 100p 10u 20u)

* small-signal probe of the tail node's capacitance, zero in the transient
itail_ac 0 xcell.xc.tail dc 0 ac 1

xcell vdd 0 en iref pwr0 pwr1 bank0 bank1 bank2 bank3 div0 div1 div2 vtune vmod rfout stiltstack

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15

* capacitance at the tail node with the cell disabled, where Ctail's segments are set by pcode alone
ac lin 1 2.44g 2.44g
let ctail = imag(1/v(xcell.xc.tail))/(2*pi*real(frequency))
wrdata tail_ac.txt ctail
destroy all

save l.xcell.xc.xltank.l1#branch l.xcell.xc.xltank.l2#branch
save v(rfout) v(xcell.xc.tp) v(xcell.xc.tn) v(xcell.xc.tail) v(xcell.xc.ct)
save v(xcell.xc.nf) v(xcell.xc.nb) v(xcell.xc.win) v(vdd)
* a run without the loop steps serves only the settling error, which a 30 ps step moves by
* under 0.3 points; the loop steps need 25 ps
let stop_time = 2050e-9 + with_steps*1000e-9
let largest_step = 30e-12 - with_steps*5e-12
tran $&largest_step $&stop_time 0 $&largest_step
let rfout = v(rfout)
let tank = v(xcell.xc.tp) - v(xcell.xc.tn)
let tail = v(xcell.xc.tail)
let ct = v(xcell.xc.ct)
let ipa = i(l.xcell.xc.xltank.l2) - i(l.xcell.xc.xltank.l1)
let nf = v(xcell.xc.nf)
let nb = v(xcell.xc.nb)
let win = v(xcell.xc.win)
let vsup = v(vdd)
wrdata settle.txt rfout tank tail ct ipa nf nb win vsup
.endc
.end
