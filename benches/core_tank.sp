* core tank: small-signal differential capacitance at every bank code and both vtune ends

.include spice/core.spice

.csparam supply={vdd}

vdd vdd 0 {vdd}
xdut tp tn ct pa_d tail vg vgpa nb en pwr0 pwr1 bank0 bank1 bank2 bank3 div0 div1 div2 vtune vmod vdd 0 core

* tail, pair and pa off; the tank nodes sit at the centre tap's level
vct ct_s 0 0.6
rct ct_s ct 1k
vpad pad_s 0 {vdd}
rpad pad_s pa_d 1k
rtail tail 0 1k
rvg vg 0 1k
rvgpa vgpa 0 1k
rnb nb 0 1k
ren en 0 1k
rpwr0 pwr0 0 1k
rpwr1 pwr1 0 1k
rdiv0 div0 0 1k
rdiv1 div1 0 1k
rdiv2 div2 0 1k
vmd vm_s 0 1.05
rmd vm_s vmod 1k
vtn vt_s 0 0.3
rtn vt_s vtune 1k
vb0 b0_s 0 0
rb0 b0_s bank0 1k
vb1 b1_s 0 0
rb1 b1_s bank1 1k
vb2 b2_s 0 0
rb2 b2_s bank2 1k
vb3 b3_s 0 0
rb3 b3_s bank3 1k

* differential drive through 50 ohm on each side
vsp sp 0 dc 0.6 ac 0.5
rsp sp tp 50
vsn sn 0 dc 0.6 ac 0.5 180
rsn sn tn 50

.control
set num_threads=1
set numdgt=15
let fosc = 1.22e9
let vtune_low = 0.3
let vtune_high = supply - 0.3

* results carried as shell variables, since each ac run opens a new plot
set overlap = 1e6
set cap_min = 1e6
set cap_max = 0
set previous = -1
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit0 = supply * ($code % 2)
  let bit1 = supply * (floor($code / 2) % 2)
  let bit2 = supply * (floor($code / 4) % 2)
  let bit3 = supply * floor($code / 8)
  alter vb0 dc = bit0
  alter vb1 dc = bit1
  alter vb2 dc = bit2
  alter vb3 dc = bit3

  alter vtn dc = vtune_low
  ac lin 1 1.22g 1.22g
  let cap = imag((v(sp) - v(tp)) / 50 / (v(tp) - v(tn))) / (2 * pi * fosc) * 1e15
  set cap_low = $&cap
  alter vtn dc = vtune_high
  ac lin 1 1.22g 1.22g
  let cap = imag((v(sp) - v(tp)) / 50 / (v(tp) - v(tn))) / (2 * pi * fosc) * 1e15
  set cap_high = $&cap

  let lower = $cap_low
  let upper = $cap_high
  if $cap_high < $cap_low
    let lower = $cap_high
    let upper = $cap_low
  end
  if $previous > 0
    let step = $previous - lower
    if step < $overlap
      set overlap = $&step
    end
  end
  if lower < $cap_min
    set cap_min = $&lower
  end
  if upper > $cap_max
    set cap_max = $&upper
  end
  set previous = $&upper
end
echo "cap_min_ff = $cap_min"
echo "cap_max_ff = $cap_max"
echo "overlap_ff = $overlap"
.endc

.end
