.param div_pwr0=5 div_pwr1=9 div_pwr2=1 div_pwr3=0
