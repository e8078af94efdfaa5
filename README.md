# stiltstack

stiltstack is a 2.44 GHz transmit cell for a BLE beacon in SKY130. A class-C
VCO at 1.22 GHz is stacked under a boosted common-gate PA, and one DC current
serves both. The PA takes the second harmonic of the oscillator's current
pulses from the tank coil's centre tap and drives a high-pass L-match into a
50 ohm antenna from one 1.8 V rail (1.71 to 1.89 V, -40 to 85 C). The two PA
halves take opposite tank phases through a 3-bit capacitive divider, which
raises the PA's second-harmonic transconductance at no extra current.

The core (pair, tail, bank, varactors, PA and divider) is drawn in Magic by
`layout/core.tcl` and every bench simulates its extracted netlist
(capacitance only). The OTAs and the bias cell stay xschem schematics,
simulated with junction areas. The Python model is not written yet.

```
 vdd ─┬──────────────┬─────────────────────────── Lpa 7.2 nH ──┐
      │              │                                         pa_d ── Cm 0.49 pF ── rfout ── 50 ohm
      │       ota_headroom ── vgpa ── 6 k ── divider[2:0] ── ga, gb ── pa (M3a, M3b)
      │       − ct  + vctref                                    │ ct, 0.70 V
      │                                              Ltank 4.8 nH centre tap
      │                                            tp ──────────┴────────── tn
      │                          bank[3:0], varactors (vtune, vmod) on tp and tn
      │                                              pair (M1, M2, Cc, Rb)
      │       ota_bias ── vg ─────────────────────────────┘     │ tail, 0.2 V
      │       − tail  + vtref                            tail mirror, Ctail (pwr[1:0], en)
      └── bias (iref 10 uA, en) ── nb, vtref, vctref, OTA currents
```

Both loops drive source followers (tail follows vg, ct follows vgpa), so each
OTA senses its node on the inverting input.

![The drawn core](doc/plots/core_layout.png)

The drawn core is 370.1 um × 645.0 um (`make plot` renders it with
`layout/plot.py`). The tank nets tp and tn, the centre tap ct and the PA drain
pa_d leave on met5 at the top edge, toward the coils; every other port leaves
on met3 at the bottom edge. The pair is a cross-quad with dummies, and the PA
halves and the divider are mirrored about the tank axis.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V rail and ground |
| iref | in | 10 uA reference current, sunk by the cell |
| en | in | enable, CMOS level; low pulls nb, vg and vgpa to ground |
| pwr0, pwr1 | in | power code, CMOS levels |
| bank0 to bank3 | in | coarse tuning code, binary, bank0 the smallest step (about 1.3 % in frequency) |
| div0 to div2 | in | PA divider code; each bit adds 0.1, 0.2 or 0.4 pF of shunt capacitance at both PA gates; code 0 for every power code (`spice/codes.spice`) |
| vtune | in | channel varactor control, 0.3 V to vdd − 0.3 V |
| vmod | in | GFSK varactor control, held at 1.05 V (its steepest point at tt) ± 0.2 V |
| rfout | out | to the 50 ohm antenna through the on-chip series capacitor Cm |

The tail mirror copies the 10 uA reference with ratios of 231 for the base
segment, 55 for pwr0 and 110 for pwr1, so the four codes carry about 2.1,
2.6, 3.1 and 3.55 mA. Divider code 0 gives the largest PA drive and is the
code of every power code in the table `spice/codes.spice`, which every bench
reads. The cell has no logic. Local inverters bias the bank switches and drive
the enable pull-downs, and a detector in the bias cell speeds nb up at enable
until it is within about 90 mV of its final value. vtref and vctref come from
an 18-unit resistor string as vdd/9 and 7/18 vdd.

## Tools

The project needs, on the PATH: ngspice 45, xschem 3.4, Magic, GNU make,
Python 3 with numpy and pytest, and the SKY130 PDK at `$PDK_ROOT/sky130A`;
`make plot` also needs KLayout's Python module in `$PYTHON_EXE`. Sign-off is
made by `signoff`, a tool that the project needs but does not contain. Only a
last line of SIGNOFF PASS from `signoff run` means signed off.

## Use

| command | what it does |
|---|---|
| `make tx` | netlists the leaf cells from xschem and runs the whole cell at tt, printing its figures |
| `make check` | netlists the leaf cells and runs the pytest cases of the measurement scripts |
| `make layout`, `make extract` | draws the core into `build/layout/` with `layout/core.tcl`, and extracts it (capacitance only, fingers merged) into `build/extracted/` |
| `make plot` | renders the drawn core into `doc/plots/core_layout.png` |
| `make signoff` | `signoff run` on every configuration in `signoff/`: `core.toml` (DRC, LVS and the core's own row) and `stiltstack.toml` (every row on the extracted core) |
| `make settle`, `make tune`, `make loops` | one bench at tt |
| `make crossings` | every bench once at the crossings of the specification's ranges, outside CI |
| `make times` | CPU time of every bench at every corner, one run at a time |

The test command, which CI runs after installing what it needs, is
`make check && make signoff`.

## Benches

Each bench is a plain ngspice deck in `benches/` that instantiates the whole
cell with its real loads: 50 ohm at rfout, an ideal 10 uA into iref from vdd,
and every control pin through 1 kohm with 100 ps edges. Python post scripts
read the waveforms that a deck writes and use the measurement scripts in
`scripts/`.

| bench | run | figures |
|---|---|---|
| tx | Enable at 10 ns, then every bank code in turn at mid vtune, 100 ns each, and the code whose carrier is nearest 2.44 GHz is kept; a code whose tank shows no oscillation in its hold is skipped and counted. A second transient in the same ngspice run starts from enable again at that code and lasts 1 us. Power, frequency, efficiency and feedthrough come from 600 ns to 1 us. | pout_dbm, fout_ghz, eff_pct, pdc_mw, ft_dbc, and bank_code, search_skipped, tank_amp_v, pair_vds_min_v, ct_v, pa_vds_max_v, tail_min_v, i2f_ratio |
| settle | An AC run of the tail node with the cell disabled gives Ctail for the power code. Then enable at 10 ns with a 1 fC kick into tp and no initial condition, at bank code 8 and power code `{pcode}`; a 3 uA step into vg at 2050 ns and a 1 uA step into vgpa at 2550 ns; 3.05 us in all. `iref_scale` scales the bench's reference. | err_pct, fout_ghz, tank_amp_v, ctail_pf, class_c_ratio, tail_step_mv, vg_overshoot_pct, vg_ring_pct, ct_step_mv, vgpa_overshoot_pct, vgpa_ring_pct, ripple_pct |
| tune | One start-up, then all 16 bank codes at both vtune ends, 160 ns each, at power code `{pcode}`. | fmin_ghz, fmax_ghz, overlap_mhz |
| loops | AC loop gain of each loop at the DC operating point (the oscillator is not running there), broken at the OTA output by a probe with voltage and current injection. | pm_bias_deg, pm_headroom_deg |
| tank (core.toml) | AC run of the extracted core alone, with the tail off, for the tank's differential capacitance at every bank code and both vtune ends. | overlap_ff |

Output power is the carrier's power into 50 ohm from a DFT at the measured
carrier frequency over a whole number of periods of half that frequency.
Efficiency is that power over all DC power drawn from the rail in the same
window, including the OTAs, the bias and the reference's source. Feedthrough
is the power at half the carrier frequency against the carrier. The settling
error is |A(500 ns after enable) − A(final)| / A(final), with A the carrier
amplitude at rfout over 24 periods and A(final) taken at the end of the run.
The overlap is the least overlap between the frequency ranges of adjacent bank
codes, negative for a gap. tune rejects a hold whose tank envelope moves more
than 50 % between the quarters of its 40 ns window, so that a squegging tank
is not read as a frequency.

I2f/IDC is the second-harmonic current leaving the centre tap into the tank
coil's halves over its DC value. The class-C ratio is g2/(2 wLO Ctail) with the
boost: the PA's 2f current over V(ct) at 2f, against 2 pi fout times the tail
node's capacitance. The loop-step figures are the overshoot of V(tail) after
the vg step and of V(ct) after the vgpa step, and the largest later excursion,
both against the step's settled shift; a two-pole loop with 45° of margin
overshoots 23 % and rings on at 5 %. The ripple is the peak-to-peak carrier
envelope over the last 100 ns before each step ends, against its mean.

## Crossings

Run X1 is `make crossings`: every bench once, without mismatch samples, at
four crossings of the specification's ranges besides the three sign-off
corners. They are defined in `crossings/stiltstack.toml` and are not part of
CI.

| crossing | process, supply, temperature, passives | tx pout, eff | settle (worst code) | tune fmin, fmax, overlap | pm bias, headroom |
|---|---|---|---|---|---|
| slow_hot | ss, 1.71 V, 85 C, high | −2.96 dBm, 7.5 % | 0.045 % | 2.092, 2.576 GHz, 23.0 MHz | 74.1°, 61.2° |
| fast_hot_low_supply | ff, 1.71 V, 85 C, low | −3.78 dBm, 6.4 % | 0.003 % | 2.317, 2.827 GHz, 39.9 MHz | 71.1°, 60.7° |
| slow_devices_low_passives | ss, 1.71 V, 85 C, low | −3.71 dBm, 6.3 % | 0.004 % | 2.312, 2.810 GHz, 39.5 MHz | 73.0°, 63.2° |
| fast_devices_high_passives | ff, 1.89 V, −40 C, high | −64.6 dBm, the cell fails | 0.002 % | 2.089, 2.596 GHz, 24.8 MHz | 74.5°, 54.5° |

At fast devices with high passives and cold, the tank overdrives at the high
bank codes: in tx at bank code 2 the oscillator falls into squegging and stops
transmitting, although it settles at bank code 4 in settle. Both this and the
low efficiency at the crossings are listed in `signoff/pending`.

## CPU time

`make times` on 2026-12-21 ran each bench alone at each corner, without
mismatch samples, on this design. The figures are user CPU seconds of one core
for the whole `signoff sim` call, ngspice and post script included; settle
covers its two power codes.

| bench | tt | slow_cold | fast_hot | budget |
|---|---|---|---|---|
| tx | 76 s | 79 s | 63 s | 5 min |
| settle | 107 s | 107 s | 103 s | 5 min |
| tune | 175 s | 171 s | 163 s | 8 min |
| loops | 2 s | 2 s | 2 s | 1 min |

A whole `signoff run` (run S1: 13 tx runs with the mismatch samples, 6 settle,
3 tune, 3 loops and the planted fault) takes about 30 min of CPU.

`.ci/run` on a clean clone with an empty HOME (exit 0, SIGNOFF OPEN) took
4 min 26 s of wall time and 30 min of CPU on 8 cores on 2026-12-21.
