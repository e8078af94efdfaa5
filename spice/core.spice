* stiltstack core: the part that is drawn
* wire loads are estimates for the floorplan of the core (about 250 um x 200 um):
* tank rails on met5, 10 um wide, 0.03 ohm/sq and 0.10 fF/um to substrate;
* signal nets on met2/met3, 1 um wide, 0.125 ohm/sq and 0.04 fF/um.

.subckt core tp tn ct pa_d tail vg vgpa nb en pwr0 pwr1 bank0 bank1 bank2 bank3 div0 div1 div2 vtune vmod vdd vss
xpair tp_pair tn_pair vg_pair tail vss pair
xtail tail_tail nb en pwr0 pwr1 vss tail
xbank tp_bank tn_bank bank0 bank1 bank2 bank3 vdd vss bank
xvar tp_var tn_var vtune vmod vdd vss varactors
xpa pa_d ct_pa ga gb vss pa
xdiv tp_div tn_div ga gb vgpa div0 div1 div2 vss divider

* tank rails, 60 um from the coil ports to each tap
rtp1 tp tp_pair 0.18
rtn1 tn tn_pair 0.18
rtp2 tp tp_bank 0.12
rtn2 tn tn_bank 0.12
rtp3 tp tp_var 0.12
rtn3 tn tn_var 0.12
rtp4 tp tp_div 0.3
rtn4 tn tn_div 0.3
ctp tp vss 24f
ctn tn vss 24f

* centre tap to the pa sources, 40 um of met5
rct ct ct_pa 0.12
cct ct vss 4f

* tail strap, pair sources to mirror drains and ctail
rtail tail tail_tail 0.05
ctail_wire tail vss 6f

* pa drain to its coil port
cpad pa_d vss 8f

* pa gates
cga ga vss 4f
cgb gb vss 4f

* bias nets
cvg vg vss 8f
rvg vg vg_pair 10
cvgpa vgpa vss 8f
cnb nb vss 10f
.ends core
