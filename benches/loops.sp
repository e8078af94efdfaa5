* loops: phase margin of the class-C bias and headroom loops

.include spice/stiltstack.spice
.include spice/core.spice
.include spice/coils.spice

xcell vdd 0 en iref pwr0 pwr1 bank0 bank1 bank2 bank3 div0 div1 div2 vtune vmod rfout
+ vg_ota vg vgpa_ota vgpa stiltstack_open

* probes: series voltage and shunt current injection on the load side
vprobe_bias vg vg_ota dc 0 ac 1
iprobe_bias 0 vg dc 0 ac 0
vprobe_headroom vgpa vgpa_ota dc 0 ac 0
iprobe_headroom 0 vgpa dc 0 ac 0

* supply, reference and load
vdd vdd 0 {vdd}
iiref vdd iref 10u
rload rfout 0 50

* enable, top power code with its divider code, bank 8
.include spice/codes.spice
.param div={divcode(3)}
ren vdd en 1k
rpwr0 vdd pwr0 1k
rpwr1 vdd pwr1 1k
rbank0 bank0 0 1k
rbank1 bank1 0 1k
rbank2 bank2 0 1k
rbank3 vdd bank3 1k
vdiv0 div0_s 0 {vdd*(div-2*floor(div/2))}
rdiv0 div0_s div0 1k
vdiv1 div1_s 0 {vdd*(floor(div/2)-2*floor(div/4))}
rdiv1 div1_s div1 1k
vdiv2 div2_s 0 {vdd*floor(div/4)}
rdiv2 div2_s div2 1k
vvtune vtune_drive 0 {vdd/2}
rvtune vtune_drive vtune 1k
vvmod vmod_drive 0 1.05
rvmod vmod_drive vmod 1k

.control
set num_threads=1
ac dec 40 10k 3g
alter @vprobe_bias[acmag]=0
alter @iprobe_bias[acmag]=1
ac dec 40 10k 3g
alter @iprobe_bias[acmag]=0
alter @vprobe_headroom[acmag]=1
ac dec 40 10k 3g
alter @vprobe_headroom[acmag]=0
alter @iprobe_headroom[acmag]=1
ac dec 40 10k 3g

* loop gain from both injections
* t = (tv*ti - 1)/(tv + ti + 2) with ti = a/(1 - a) is written without the division,
* because a is exactly 1 when the load side draws no current
let tv = -ac1.v(vg_ota)/ac1.v(vg)
let a = ac2.i(vprobe_bias)
let gain_bias = (a*(tv + 1) - 1)/(tv + 2 - a*(tv + 1))
let tv = -ac3.v(vgpa_ota)/ac3.v(vgpa)
let a = ac4.i(vprobe_headroom)
let gain_headroom = (a*(tv + 1) - 1)/(tv + 2 - a*(tv + 1))

* phase margin at the first unity-gain crossing, interpolated in log magnitude;
* a loop with no crossing, or with negative gain at dc, has no margin
foreach loop bias headroom
  let gain = gain_$loop
  let magnitude = mag(gain)
  let phase = 180/pi*cph(gain)
  let n = length(magnitude)
  let margin = 0
  let k = 1
  if magnitude[0] > 1
    while k < n
      if magnitude[k] < 1
        let x = log(magnitude[k-1])/(log(magnitude[k-1]) - log(magnitude[k]))
        let margin = 180 + phase[k-1] + x*(phase[k] - phase[k-1])
        break
      end
      let k = k + 1
    end
  end
  if real(gain[0]) < 0
    let margin = 0
  end
  let pm_{$loop}_deg = margin
  print pm_{$loop}_deg
end
.endc

.end
