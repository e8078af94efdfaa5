* stiltstack core: the part that is drawn

.subckt core tp tn ct pa_d tail vg vgpa nb en pwr0 pwr1 bank0 bank1 bank2 bank3 div0 div1 div2 vtune vmod vdd vss
xpair tp tn vg tail vss pair
xtail tail nb en pwr0 pwr1 vss tail
xbank tp tn bank0 bank1 bank2 bank3 vdd vss bank
xvar tp tn vtune vmod vdd vss varactors
xpa pa_d ct ga gb vss pa
xdiv tp tn ga gb vgpa div0 div1 div2 vss divider
.ends core
