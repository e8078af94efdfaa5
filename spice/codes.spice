* divider code for each power code, the one table that every bench, the model and the datasheet use
.param div_pwr0=0 div_pwr1=0 div_pwr2=0 div_pwr3=0
.func divcode(p) {p < 0.5 ? div_pwr0 : (p < 1.5 ? div_pwr1 : (p < 2.5 ? div_pwr2 : div_pwr3))}
