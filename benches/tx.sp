stiltstack tx: whole cell from enable at the top power code
.include spice/stiltstack.spice
.include spice/core.spice
.include spice/coils.spice

.include spice/codes.spice

* bank codes are stepped in the search run, then held at the chosen code
.param search=1 best=0 pcode=3
.param div={divcode(pcode)}
.param vtune_mid={vdd/2} vmod_mid=1.05

* trim=1 moves the carrier onto 2.44 GHz with vtune at the chosen code before the transmit run.
* vtune holds vtune_hold; in the trim's own run it starts vtune_span below it and rises by half
* of vtune_span every 200 ns from 600 ns
.param trim=0
.csparam with_trim={trim}
.csparam vtune_centre={vtune_mid}
.csparam vtune_top={vdd-0.3}
.param vtune_hold={vtune_mid} vtune_span=0

vsup vdd 0 {vdd}
iref vdd iref 10u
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
vtn vt_s 0 pwl(0 {vtune_hold-vtune_span} 600n {vtune_hold-vtune_span} 600.1n {vtune_hold-vtune_span/2}
+ 800n {vtune_hold-vtune_span/2} 800.1n {vtune_hold} 1000n {vtune_hold}
+ 1000.1n {vtune_hold+vtune_span/2} 1200n {vtune_hold+vtune_span/2} 1200.1n {vtune_hold+vtune_span})
rtn vt_s vtune 1k
vmd vm_s 0 {vmod_mid}
rmd vm_s vmod 1k

* bank code k from 250 ns + 100 ns k in the search run, a binary count; after the largest
* steps the tank needs most of a hold to recover when cold
vb0 b0_s 0 pulse(0 {vdd*search} 349.9n 100p 100p 99.9n 200n)
vb0h b0_h b0_s {vdd*(1-search)*(best-2*floor(best/2))}
rb0 b0_h bank0 1k
vb1 b1_s 0 pulse(0 {vdd*search} 449.9n 100p 100p 199.9n 400n)
vb1h b1_h b1_s {vdd*(1-search)*(floor(best/2)-2*floor(best/4))}
rb1 b1_h bank1 1k
vb2 b2_s 0 pulse(0 {vdd*search} 649.9n 100p 100p 399.9n 800n)
vb2h b2_h b2_s {vdd*(1-search)*(floor(best/4)-2*floor(best/8))}
rb2 b2_h bank2 1k
vb3 b3_s 0 pulse(0 {vdd*search} 1049.9n 100p 100p 799.9n 1600n)
vb3h b3_h b3_s {vdd*(1-search)*floor(best/8)}
rb3 b3_h bank3 1k

* start-up kick, 1 fC into one tank node
ikick 0 xcell.xc.tp pulse(0 10u 10n 10p 10p 80p 1)

xcell vdd 0 en iref pwr0 pwr1 bank0 bank1 bank2 bank3 div0 div1 div2 vtune vmod rfout stiltstack

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15

* coarse tuning: the code whose carrier is nearest 2.44 GHz
save v(xcell.xc.tp) v(xcell.xc.tn)
tran 20p 1850n 0 20p
let tank = v(xcell.xc.tp) - v(xcell.xc.tn)
let best = 0
let error = 1e12
let skipped = 0
let code = 0
let n = length(tank)
let i = 1

* rising zero crossings of the tank, interpolated, over 24 ns of each hold;
* counted in a loop rather than with meas, so that only figures are printed
while code < 16
  let from = 250e-9 + 100e-9*code + 72e-9
  let to = from + 24e-9
  let count = 0
  let first = 0
  let last = 0
  while i < n
    if time[i] > to
      break
    end
    if time[i] > from
      if tank[i-1] < 0
        if tank[i] >= 0
          let crossing = time[i-1] - tank[i-1]*(time[i] - time[i-1])/(tank[i] - tank[i-1])
          if count = 0
            let first = crossing
          end
          let last = crossing
          let count = count + 1
        end
      end
    end
    let i = i + 1
  end
  * a code whose tank is still dead from the step into it is skipped and counted, as
  * coarse tuning would; tune reports such a code as unsettled
  if count < 3
    let skipped = skipped + 1
  else
    let fout = 2*(count - 1)/(last - first)
    if abs(fout - 2.44e9) < error
      let error = abs(fout - 2.44e9)
      let best = code
    end
  end
  let code = code + 1
end
if skipped > 15
  echo "tx: no bank code shows oscillation in its hold"
  quit 1
end
echo "bank_code = $&best"
echo "search_skipped = $&skipped"
set chosen = $&best
destroy all

* vtune trim at the chosen code: the carrier at mid vtune and at 0.125 V and 0.25 V either
* side, from the lowest up, each read over 40 ns near the end of its hold, then vtune from a
* quadratic through the reading nearest 2.44 GHz and its neighbours, as a function of the
* carrier, within the pin's range. The varactor gates take some 30 ns to settle after a vtune
* step, and the trim runs at the transmit run's 10 ps, because a 20 ps step reads the carrier
* some 3 MHz low.
set trimmed = $&vtune_centre
if with_trim > 0
  alterparam search=0
  alterparam best=$chosen
  alterparam vtune_span=0.25
  reset
  save v(xcell.xc.tp) v(xcell.xc.tn)
  tran 10p 1400n 0 10p
  let tank = v(xcell.xc.tp) - v(xcell.xc.tn)
  let levels = vtune_centre + 0.125*(vector(5) - 2)
  let carriers = vector(5)
  let n = length(tank)
  let i = 1
  let k = 0
  while k < 5
    let from = 550e-9 + 200e-9*k
    let to = from + 40e-9
    let count = 0
    let first = 0
    let last = 0
    while i < n
      if time[i] > to
        break
      end
      if time[i] > from
        if tank[i-1] < 0
          if tank[i] >= 0
            let crossing = time[i-1] - tank[i-1]*(time[i] - time[i-1])/(tank[i] - tank[i-1])
            if count = 0
              let first = crossing
            end
            let last = crossing
            let count = count + 1
          end
        end
      end
      let i = i + 1
    end
    if count < 3
      echo "tx: no oscillation in a hold of the vtune trim"
      quit 1
    end
    let carriers[k] = 2*(count - 1)/(last - first)
    let k = k + 1
  end
  let f = carriers/1e9 - 2.44
  let m = 1
  let k = 2
  while k < 4
    if abs(f[k]) < abs(f[m])
      let m = k
    end
    let k = k + 1
  end
  let weight0 = f[m]*f[m+1]/((f[m-1] - f[m])*(f[m-1] - f[m+1]))
  let weight1 = f[m-1]*f[m+1]/((f[m] - f[m-1])*(f[m] - f[m+1]))
  let weight2 = f[m-1]*f[m]/((f[m+1] - f[m-1])*(f[m+1] - f[m]))
  let vtune_trim = levels[m-1]*weight0 + levels[m]*weight1 + levels[m+1]*weight2
  if vtune_trim < 0.3
    let vtune_trim = 0.3
  end
  if vtune_trim > vtune_top
    let vtune_trim = vtune_top
  end
  set trimmed = $&vtune_trim
  destroy all
end
echo "vtune_v = $trimmed"

* transmit at the chosen code
alterparam search=0
alterparam best=$chosen
alterparam vtune_hold=$trimmed
alterparam vtune_span=0
reset
save v(vdd) v(rfout) i(vsup) v(xcell.xc.tp) v(xcell.xc.tn) v(xcell.xc.ct) v(xcell.xc.tail) v(xcell.xc.pa_d)
save l.xcell.xc.xltank.l1#branch l.xcell.xc.xltank.l2#branch
tran 10p 1u 0 10p
let rfout = v(rfout)
let vsup = v(vdd)
let isup = -i(vsup)
let tank = v(xcell.xc.tp) - v(xcell.xc.tn)
let ct = v(xcell.xc.ct)
let tail = v(xcell.xc.tail)
let pa_d = v(xcell.xc.pa_d)
let vds1 = v(xcell.xc.tp) - v(xcell.xc.tail)
let vds2 = v(xcell.xc.tn) - v(xcell.xc.tail)

* pa current as it leaves the centre tap into both coil halves; the coils stay outside the core
let ipa = i(l.xcell.xc.xltank.l2) - i(l.xcell.xc.xltank.l1)
wrdata tx.txt rfout vsup isup tank ct tail pa_d vds1 vds2 ipa
.endc
.end
