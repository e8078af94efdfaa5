* stiltstack cell: core, loops, bias, coils and match
* outer wire loads are estimates: 150 um of met3 for each bias and sense net,
* and a 60 um x 60 um pad with its esd at rfout.

.subckt stiltstack vdd vss en iref pwr0 pwr1 bank0 bank1 bank2 bank3 div0 div1 div2 vtune vmod rfout
xc vdd vss en iref pwr0 pwr1 bank0 bank1 bank2 bank3 div0 div1 div2 vtune vmod rfout vg vg vgpa vgpa stiltstack_open
.ends stiltstack

* the cell with each ota output on its own port, so that a testbench can break the loops;
* the cell above ties vg_ota to vg and vgpa_ota to vgpa
.subckt stiltstack_open vdd vss en iref pwr0 pwr1 bank0 bank1 bank2 bank3 div0 div1 div2 vtune vmod rfout
+ vg_ota vg vgpa_ota vgpa
xcore tp tn ct pa_d tail vg vgpa nf en pwr0 pwr1 bank0 bank1 bank2 bank3 div0 div1 div2 vtune vmod vdd vss core
xltank tp tn ct vss ltank
xlpa vdd pa_d vss lpa
xcm pa_d rfout sky130_fd_pr__cap_mim_m3_1 W=15.75 L=15.75 MF=1 m=1

xbias iref en nb nf win winb vtref vctref ib1 ib2 vg_ota vgpa_ota vdd vss bias
xotab vtref tail_ota vg_ota ib1 vdd vss ota_bias
xotah vctref ct_ota vgpa_ota ib2 vdd vss ota_headroom

* sense lines to the ota inputs
rsense_tail tail tail_ota 20
csense_tail tail_ota vss 6f
rsense_ct ct ct_ota 20
csense_ct ct_ota vss 6f

* bias lines
cvg vg vss 6f
cvgpa vgpa vss 6f
cnf nf vss 6f
cvtref vtref vss 6f
cvctref vctref vss 6f

* rfout pad
cpad rfout vss 120f
.ends stiltstack_open
