* divider code for each power code
.param div_pwr0=5 div_pwr1=3 div_pwr2=1 div_pwr3=0
