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
simulated with junction areas. A Python model in `model/` predicts the output
power, the class-C condition at every power code and the phase noise (an
estimate) from simulations of the cell. The integrator's reference is
`doc/datasheet.rst`.

```
 vdd ─┬──────────────┬─────────────────────────── Lpa 7.2 nH ──┐
      │              │                                         pa_d ── Cm 0.50 pF ── rfout ── 50 ohm
      │       ota_headroom ── vgpa ── 6 k ── divider[2:0] ── ga, gb ── pa (M3a, M3b)
      │       − ct  + vctref                                    │ ct, 0.70 V
      │                                              Ltank 4.8 nH centre tap
      │                                            tp ──────────┴────────── tn
      │                          bank[3:0], varactors (vtune, vmod) on tp and tn
      │                                              pair (M1, M2, Cc, Rb)
      │       ota_bias ── vg ─────────────────────────────┘     │ tail, 0.2 V
      │       − tail  + vtref                            tail mirror, Ctail (pwr[1:0], en)
      └── bias (iref 10 uA, en) ── nf (nb filtered), vtref, vctref, OTA currents
```

Both loops drive source followers (tail follows vg, ct follows vgpa), so each
OTA senses its node on the inverting input.

![The drawn core](doc/plots/core_layout.png)

The drawn core is 370.1 um × 653.8 um (`make plot` renders it with
`layout/plot.py`). The tank nets tp and tn, the centre tap ct and the PA drain
pa_d leave on met5 at the top edge, toward the coils; every other port leaves
on met3 at the bottom edge. The pair is a cross-quad with dummies, and the PA
halves and the divider are mirrored about the tank axis.

## Results

Run F3 is `make signoff` on the design described here: `signoff run` on
`signoff/core.toml`, `signoff/crossing.toml` and `signoff/stiltstack.toml`,
the four corners and the crossing fast_hot_low_supply, ten fixed-seed
mismatch samples at tt, power codes 0 and 3 where a row asks, and every
planted fault. Every figure of the cell comes from the extracted core with
the OTAs and the bias cell as schematics (source "extracted" below; signoff's
table marks these rows "met on the schematic" and notes that bias, ota_bias
and ota_headroom are simulated from their netlists with no layout
extracted). The core alone passes DRC in Magic and KLayout, LVS and its own
row, and its planted layout fault is caught (SIGNOFF PASS). The crossing's
three rows are met; in F3 that configuration still failed, only because
`signoff/pending` listed its two rows, which are now gone from the list. The
cell's verdict is SIGNOFF OPEN: everything that fails is in
`signoff/pending`, which CI prints, and all five circuit faults are caught.
Runs S14 and S15 are `.ci/run` on clean clones of the same design, and
gave F3's figures (see CPU time).
Earlier runs named below were made on earlier designs: S3 and S4 before the
filtered reference, where the longer records below still come from, and F1,
F2, T3, S6, S11 and S12 with the first start-up window (design notes,
"Window still ringing at hot, low supply").

| row | limit | worst figure | where | source | run |
|---|---|---|---|---|---|
| function_pout_tt | ≥ −4 dBm | −0.79 dBm | tt | extracted | F3 |
| function_fout_tt | 2.40 to 2.4835 GHz | 2.444 GHz | tt | extracted | F3 |
| pout | ≥ −4 dBm | −2.32 dBm | fast_hot (−0.79 tt, −0.17 slow_cold, +0.44 fast_cold) | extracted | F3 |
| eff_typical | ≥ 12 % | 12.52 % | tt | extracted | F3 |
| eff | ≥ 8 % | 8.51 % | fast_hot (14.96 slow_cold, 16.30 fast_cold) | extracted | F3 |
| eff_stretch | ≥ 15 % (stretch) | 12.52 %, not met | tt | extracted | F3 |
| pdc_typical | ≤ 7.5 mW | 6.66 mW | tt | extracted | F3 |
| tune_low | ≤ 2.39 GHz | 2.292 GHz | fast_hot (2.087 fast_cold) | extracted | F3 |
| tune_high | ≥ 2.50 GHz | 2.589 GHz | slow_cold (2.643 fast_cold) | extracted | F3 |
| tune_overlap | ≥ 0 MHz | 35.9 MHz | slow_cold (43.6 fast_cold) | extracted | F3 |
| settle | ≤ 10 % | 0.58 % | slow_cold, code 0 | extracted | F3 |
| feedthrough | ≤ −30 dBc | −55.8 dBc | tt, worst of 10 samples | extracted | F3 |
| pm_bias | ≥ 45° | 87.0° | slow_cold | extracted | F3 |
| pm_headroom | ≥ 45° | 83.9° | fast_cold | extracted | F3 |
| phase_noise | ≤ −120 dBc/Hz | −112.0 dBc/Hz, not met (an estimate) | tt | model | F3 |
| pn_stretch | ≤ −126 dBc/Hz (stretch) | −112.0 dBc/Hz, not met (an estimate) | tt | model | F3 |
| model_agreement | ≤ 1 dB | 0.27 dB (model −1.04, transistors −0.77 dBm) | tt | model | F3 |

The project's own rows:

| row | limit | worst figure | where | source | run |
|---|---|---|---|---|---|
| loop_bias_overshoot | ≤ 23 % | 3.1 % | slow_cold, code 3 | extracted | F3 |
| loop_bias_ring | ≤ 5 % | 1.1 % | fast_hot, code 3 | extracted | F3 |
| loop_headroom_overshoot | ≤ 23 % | 12.9 % | slow_cold, code 3 | extracted | F3 |
| loop_headroom_ring | ≤ 5 % | 0.77 % | slow_cold, code 3 | extracted | F3 |
| loop_ripple | ≤ 1 % | 0.10 % | slow_cold, code 3 | extracted | F3 |
| loop_separation | ≥ 3 | 1.13, not met (at most 1.73) | fast_cold, code 0 | extracted | F3 |
| filter_settled | ≤ 1 mV | 0.36 mV | fast_cold, code 3 | extracted | F3 |
| window_open | ≤ 490 ns | 435 ns (299 ns at fast_hot) | fast_cold | extracted | F3 |
| tank_amp_low | ≥ 0.4 V | 0.47 V | fast_hot, code 0 | extracted | F3 |
| class_c_low | ≥ 1 | 1.19 | fast_cold, code 0 (1.32 tt) | extracted | F3 |
| tune_low_pwr0 | ≤ 2.39 GHz | 2.293 GHz | fast_hot, code 0 | extracted | F3 |
| tune_high_pwr0 | ≥ 2.50 GHz | 2.709 GHz | slow_cold, code 0 | extracted | F3 |
| tune_overlap_pwr0 | ≥ 0 MHz | 41.8 MHz | slow_cold, code 0 | extracted | F3 |
| step_alive | ≥ 20 % | 0 %, not met | tt, slow_cold and fast_cold (0.4 % fast_hot) | extracted | F3 |
| step_alive_pwr0 | ≥ 20 % | 0 %, not met | fast_cold and slow_cold (0.2 % tt, 6.2 % fast_hot) | extracted | F3 |
| step_overshoot | ≤ 10 % | 37.4 %, not met | fast_hot (31.5 to 35.6 % elsewhere) | extracted | F3 |
| step_overshoot_pwr0 | ≤ 10 % | 53.9 %, not met | fast_hot (41.4 to 49.2 % elsewhere) | extracted | F3 |
| step_recovery | ≤ 10 % | 2.61 % | fast_cold | extracted | F3 |
| step_recovery_pwr0 | ≤ 10 % | 1.63 % | slow_cold, code 0 | extracted | F3 |
| settle_reference_low | ≤ 10 % | 0.43 % | slow_cold, code 0 | extracted | F3 |
| settle_reference_high | ≤ 10 % | 0.77 % | fast_hot, code 0 | extracted | F3 |
| model_class_c | ≥ 1 | 1.03 (power code 1; 1.30, 1.08 and 1.77 at the others) | tt | model | F3 |
| pdc_mismatch | ≤ 7.5 mW | 7.14 mW | tt, worst of 10 samples | extracted | F3 |
| bank_overlap (core.toml) | ≥ 0 fF | 157.7 fF | slow_cold | extracted | F3 |
| eff_crossing (crossing.toml) | ≥ 8 % | 8.15 % | fast_hot_low_supply, 0.5 pF on iref | extracted | F3 |
| carrier_trimmed (crossing.toml) | 2.435 to 2.445 GHz | 2.4402 GHz (vtune 0.969 V, bank code 11) | fast_hot_low_supply | extracted | F3 |
| filter_settled (crossing.toml) | ≤ 1 mV | 0.34 mV | fast_hot_low_supply, code 0, 0.5 pF on iref | extracted | F3 |

The crossing of fast devices, low passives, 1.71 V and 85 C is where the
efficiency first missed its 8 % (design notes, "Window still ringing at hot,
low supply"), so `signoff/crossing.toml` holds it in CI with a carrier
trimmed onto 2.44 GHz (the efficiency reads about 0.1 points higher for
every 10 MHz above it) and 0.5 pF of the reference source's own on iref,
which the cell grounds while disabled and recharges at enable. The crossing
with slow devices in its place has less margin still and runs outside CI
(see Crossings). The bank-step recovery has rows of its own, read from
tune; a step that turns on bank1, bank2 or bank3, alone or with other bits,
still stops the tank, and those rows are listed.

Operating point from tx in run F3, for the design review:

| figure | tt | slow_cold | fast_hot | fast_cold |
|---|---|---|---|---|
| bank code chosen | 8 | 4 | 11 | 5 |
| search codes skipped | 0 | 0 | 0 | 0 |
| tank amplitude, differential peak | 0.91 V | 1.12 V | 0.77 V | 1.15 V |
| pair least VDS | 0.036 V | −0.017 V | 0.099 V | −0.004 V |
| V(ct) | 0.699 V | 0.658 V | 0.740 V | 0.738 V |
| PA peak VDS | 1.86 V | 1.88 V | 1.84 V | 1.98 V |
| least V(tail) | 0.188 V | 0.161 V | 0.196 V | 0.191 V |
| I2f/IDC | 0.91 | 0.98 | 0.77 | 1.07 |

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V rail and ground |
| iref | in | 10 uA reference current, sunk by the cell; iref takes an on-chip source with little capacitance of its own on the pin (the benches use an ideal source); a few picofarads on iref, as a pad and board trace add, leave the output unsettled 500 ns after enable |
| en | in | enable, CMOS level; low pulls nb, vg and vgpa to ground |
| pwr0, pwr1 | in | power code, CMOS levels |
| bank0 to bank3 | in | coarse tuning code, binary, bank0 the smallest step (about 1.3 % in frequency at tt, tune in run S3, extracted); a step that turns on bank1, bank2 or bank3, alone or with other bits, stops the tank for tens of nanoseconds at every corner (run S11) |
| div0 to div2 | in | PA divider code; each bit adds 0.1, 0.2 or 0.4 pF of shunt capacitance at both PA gates; code 0 for every power code (`spice/codes.spice`) |
| vtune | in | channel varactor control, 0.3 V to vdd − 0.3 V |
| vmod | in | GFSK varactor control, held at 1.05 V (its steepest point at tt) ± 0.2 V |
| rfout | out | to the 50 ohm antenna through the on-chip series capacitor Cm |

The tail mirror copies the 10 uA reference with ratios of 231 for the base
segment, 55 for pwr0 and 110 for pwr1, so the four codes carry (model, run M1) about 2.1,
2.6, 3.1 and 3.55 mA. Divider code 0 gives the largest PA drive and is the
code of every power code in the table `spice/codes.spice`, which every bench
reads. The cell has no logic. Local inverters bias the bank switches and drive
the enable pull-downs, and a detector in the bias cell speeds nb up at enable
until it is within about 90 mV of its final value.

The tail mirror's gates take nf, the reference nb filtered by 600 kohm of
res_high_po and 43 pF of MIM (a pole near 5 kHz with the mirror's gates), so
that the diode's noise stays out of the stack current. A start-up window
opens 299 to 435 ns after enable over the corners (run F3, extracted core),
timed by an RC in the bias cell and three inverters, so that it opens within
a few nanoseconds. While it is closed a switch of about 50 ohm shorts the
filter resistor, and a follower at 100 uA drives nb through a loop around
the diode, so that nf is within 1 mV of its final value when the window
opens (0.36 mV at worst over the corners, run F3). A matched level shift
keeps the diode's drain at nb in both modes, the diode is tied to nb while
the detector's boost runs, so that the loop cannot wind up, and the
follower is switched off with the window. vtref and vctref come from an 18-unit resistor string as vdd/9 and
7/18 vdd, each through an RC of 1.2 Mohm and 5 pF that the window also
shorts. The OTAs' bias copy ib1 is taken from nf.

## Tools

The project needs, on the PATH: ngspice 45, xschem 3.4, Magic, GNU make,
Python 3 with numpy and pytest, and the SKY130 PDK at `$PDK_ROOT/sky130A`;
`make plot` also needs KLayout's Python module in `$PYTHON_EXE`, and
`make plots` installs matplotlib from PyPI where it is missing. Sign-off is
made by `signoff`, a tool that the project needs but does not contain. Only a
last line of SIGNOFF PASS from `signoff run` means signed off.

## Use

| command | what it does |
|---|---|
| `make tx` | netlists the leaf cells, draws and extracts the core, and runs the whole cell at tt without mismatch samples, printing its figures; it fails only when the bench printed none, since `make signoff` judges the rows |
| `make check` | netlists the leaf cells and runs the pytest cases of the measurement scripts |
| `make layout`, `make extract` | draws the core into `build/layout/` with `layout/core.tcl`, and extracts it (capacitance only, fingers merged) into `build/extracted/` |
| `make plot` | renders the drawn core into `doc/plots/core_layout.png` |
| `make signoff` | `signoff run` on every configuration in `signoff/`: `core.toml` (DRC, LVS and the core's own row), `crossing.toml` (efficiency and the filtered gate at fast devices, 1.71 V and 85 C) and `stiltstack.toml` (every row on the extracted core) |
| `make settle`, `make tune`, `make loops`, `make model`, `make class_c` | one bench at tt, as `make tx` |
| `make sweep-power`, `make sweep-supply`, `make sweep-temperature`, `make sweep-divider`, `make mismatch` | the longer records of the datasheet, outside CI |
| `make plots RUN=... MODEL=...` | the datasheet's plots from the folders of a whole `signoff run` and of the model bench |
| `make plots-model MODEL=...` | the ISF and the phase noise against offset from the folder of a run that holds the model bench |
| `make crossings` | every bench once at the crossings of the specification's ranges, outside CI |
| `make times` | CPU time of every bench at every corner, one run at a time |

The test command, which CI runs after installing what it needs, is
`make check && make signoff`.

## Benches

Each bench is a plain ngspice deck in `benches/` that instantiates the whole
cell with its real loads: 50 ohm at rfout, an ideal 10 uA into iref from vdd
(with `iref_pf` of capacitance on the pin, 0.5 pF in the crossing's rows and
none elsewhere), and every control pin through 1 kohm with 100 ps edges.
In use, iref takes an on-chip source with little capacitance of its own on
the pin; a few picofarads on iref, as a pad and board trace add, leave the
output unsettled 500 ns after enable. Python post scripts read the waveforms
that a deck writes and use the measurement scripts in `scripts/`.

| bench | run | figures |
|---|---|---|
| tx | Enable at 10 ns, then every bank code in turn at mid vtune, 100 ns each, and the code whose carrier is nearest 2.44 GHz is kept; a code whose tank shows no oscillation in its hold is skipped and counted. With `trim=1` a run from enable at that code, at 10 ps, holds vtune 0.25 V below mid range for 600 ns and then raises it by 0.125 V every 200 ns up to 0.25 V above, and vtune for 2.44 GHz comes from a quadratic through the reading nearest 2.44 GHz and its neighbours. A last transient in the same ngspice run starts from enable again at that code and vtune and lasts 1 us. Power, frequency, efficiency and feedthrough come from 600 ns to 1 us. | pout_dbm, fout_ghz, eff_pct, pdc_mw, ft_dbc, and bank_code, search_skipped, vtune_v, tank_amp_v, pair_vds_min_v, ct_v, pa_vds_max_v, tail_min_v, i2f_ratio |
| settle | An AC run of the tail node with the cell disabled gives Ctail for the power code. Then enable at 10 ns with a 1 fC kick into tp and no initial condition, at bank code 8 and power code `{pcode}`; a 3 uA step into vg at 2050 ns and a 1 uA step into vgpa at 2550 ns; 3.05 us in all. `iref_scale` scales the bench's reference, and the rows `settle_reference_low` and `settle_reference_high` run it at 0.8 and 1.2 with `steps=0`, which ends the run at 2050 ns, before the loop steps. | filter_error_mv, window_open_ns, err_pct, fout_ghz, tank_amp_v, ctail_pf, class_c_ratio, tail_step_mv, vg_overshoot_pct, vg_ring_pct, ct_step_mv, vgpa_overshoot_pct, vgpa_ring_pct, ripple_pct |
| tune | Enable at 10 ns and 1 us of start-up at code 0, then all 16 bank codes at both vtune ends, 250 ns each, at power code `{pcode}`; after every step but the start-up the tank's swing, one tank period at a time, is read against the swing settled at the end of its hold. | fmin_ghz, fmax_ghz, overlap_mhz, step_overshoot_pct, step_least_pct, step_error_pct |
| gfsk (outside CI, as no row uses it) | Enable at 10 ns at bank code 9 and mid vtune; after 1.2 us vmod steps from 1.05 V to 1.25 V, 0.85 V and back, 300 ns each, and the frequency is read over the last 150 ns of each hold. | fout_ghz, drift_khz, dev_up_khz, dev_down_khz, kmod_mhz_per_v |
| model | The Python model as a command bench at tt (see below). | pn_dbc, pout_error_db and the model's terms |
| class_c | The model's class-C runs alone, a command bench at tt (see below). | class_c_min, and each power code's g2, Ctail and ratio |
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
is not read as a frequency. The step figures take half the peak-to-peak
tank swing over each whole tank period of a hold, against half the
peak-to-peak swing of the hold's last 40 ns: the largest over it less one
(overshoot), the least (a tank under a fifth of its swing has stopped), and
the largest error from 150 ns after the step to the end of the hold. A
settle run whose carrier is gone at the end reads an error of 100 %.

I2f/IDC is the second-harmonic current leaving the centre tap into the tank
coil's halves over its DC value. The class-C ratio is g2/(2 wLO Ctail) with the
boost: the PA's 2f current over V(ct) at 2f, against 2 pi fout times the tail
node's capacitance. The loop-step figures are the overshoot of V(tail) after
the vg step and of V(ct) after the vgpa step, and the largest later excursion,
both against the step's settled shift; a two-pole loop with 45° of margin
overshoots 23 % and rings on at 5 %. The ripple is the peak-to-peak carrier
envelope over the last 100 ns before each step ends, against its mean. The
filter error is |V(nf, 500 ns after enable) − V(nb, end of the run)|, so
that a slow nb and an error left when the window opens both show. The
window's opening is the last fall of its switch's nmos gate (win) through
half the supply after enable, and a window still closed at the end reads as
the whole run.

## Mismatch

Run MM1 is `make mismatch`: tx at tt with 100 fixed-seed mismatch samples,
outside CI, on the design of run S4 (extracted core). Supply power ranges from 6.07 to 7.39 mW
and feedthrough from −82.0 to −50.0 dBc, so both rows that the specification
holds over mismatch are met by every sample. Efficiency ranges from 11.8 to
12.9 % (median 12.5 %), and 6 samples fall under the 12 % that the
specification sets for the nominal cell. The datasheet gives the whole table.

## Model

The model in `model/` is two command benches, run at tt. Each simulates the
cell through signoff's header and netlist in its own run folder and takes
nothing from other benches. `class_c` (`model/class_c.py`) runs a 1 us
transient at each power code with its divider code (the centre-tap current's
Fourier terms, the PA's g2 and, from an AC run with the cell disabled,
Ctail), so that the Ctail fault reruns only these. `model` (`model/bench.py`)
runs the same transient at the top code, an AC run of the match
at 2f with the PA off (its drain resistance and the network efficiency), and
the phase-noise estimate (`model/phase_noise.py`). The estimate runs in
stages. One transient settles the tank and then drives a small current at
2.5 MHz into each port through which low-frequency noise reaches the tank
(the tail node, vtref, vctref, vtune, vmod and one varactor gate of each
kind), two cycles each, and reads the frequency modulation from the tank's
zero crossings (`model/fm.py`), followed by the static pushing of a 50 uA
step. A second transient gives the ISF from differential charge injections
at 20 phases of the running tank. One `.noise` deck refers every device's
density to each port at 2.5 MHz and at the tank frequency, and sweeps 100 kHz
to 10 MHz for the plot. The sum takes white noise near the carrier through
the ISF and low-frequency noise through the measured transfers, share by
share, and adds 20·log10(2) for the PA's doubling at the same offset. The
bench writes `pn_terms.txt` (every source with its density, transfer and
share) and `pn_offsets.txt` (the estimate against offset), which
`make plots-model MODEL=...` plots. The equations are in
`model/equations.py`, `model/isf.py`, `model/fm.py` and `model/noise.py`,
with pytest cases of known answer.

Run M1 is `signoff sim signoff/stiltstack.toml model --corner tt` on the
design of run S3, with the estimate of that time, which read the tank at half
the output's offset and took a static pushing (−90.3 dBc/Hz). Run M2 is the
same command on the same design with the corrected estimate, and it took
786 s of CPU against the plan's 15 min. Its figures are in the datasheet. The
phase-noise figure is an estimate, −100.9 dBc/Hz against −120. The nb
reference's noise, copied 396:1 into the stack current, which moves the tank
by 11.5 MHz/mA at 2.5 MHz, gives −101.5 dBc/Hz. The headroom loop (−112.7)
and the bias loop (−114.2) come next (design notes, "Phase-noise estimate at
half the offset" and "Pushing by the stack current").

Run M3 is the same command on the design with the filtered reference and
its first start-up window: −111.95 dBc/Hz, with the reference at −141.5
(the filter resistor's own noise), and the two loops' OTAs now the largest
shares, ota_headroom −114.2 and ota_bias −117.4 dBc/Hz; the output power
agrees within 0.27 dB and the bench took 833 s of CPU on a shared machine.
The model in run F3, on the design described here, gave −111.98 dBc/Hz
with every share within 0.1 dB of M3's, 0.27 dB of agreement and 847 s of
CPU.
The attempts that did not land each have their run, all with `signoff sim`
at the corners named in the design notes: L1 and L2 are settle at the four
corners and the model at tt with mirror units of L 1.5 um (the window's
loop unsettled, then retuned, and the model's ISF stopped on a drifting
tank), H1 is settle and tx with 10 pF at ota_headroom's output, and M4 is
the model with ota_bias's longer loads (−112.3 dBc/Hz). The datasheet
gives every share of M3.

## Stack current moved by ±20 %

The rows `settle_reference_low` and `settle_reference_high` run settle with
the bench's reference 20 % low and high at both end power codes and every
corner, in runs that end at 2050 ns at 30 ps. In run F3 (extracted core)
every case settles
within 0.43 % (low) and 0.77 % (high) at 500 ns, and the filter node is
within 0.46 mV of nb (tt, top power code, reference 20 % low). Run I3, on
the design with the first start-up window, gave the same settling errors
with the loop steps as well, and both loops damped their steps there with at
most 14.5 % overshoot and 3.4 % ringing. Runs I1 and I2, on the designs
before the filtered reference, found the tank at the top power code dead at
fast_cold with the reference 20 % low; the design notes give the cause (the
mirror's gate on the diode's own node) and its probe runs.

## Crossings

Run X3 is `make crossings` on the design described here: `signoff sim
crossings/stiltstack.toml BENCH --samples 0` for tx, settle, tune and loops
at the four corners and the three crossings of the specification's ranges
that are not corners of the sign-off, outside CI, on the extracted core with
the OTAs and the bias cell as schematics, with an ideal source on
iref and tx's carrier not trimmed. Every bench ran at every crossing, and
the four corners gave run F3's figures. Run X4 is `signoff sim` of the
crossing configuration's tx, with the carrier trimmed and 0.5 pF on iref,
at slow_devices_low_passives, from a copy of the configuration that names
that crossing; at fast_hot_low_supply the same figure comes from F3.

| figure | slow_hot (ss, 1.71 V, 85 C, high passives) | fast_hot_low_supply (ff, 1.71 V, 85 C, low passives) | slow_devices_low_passives (ss, 1.71 V, 85 C, low passives) |
|---|---|---|---|
| pout | −2.79 dBm | −2.96 dBm | −2.97 dBm |
| efficiency | 8.23 % | 8.24 % | 8.04 % |
| fout, bank code | 2.438 GHz, 5 | 2.459 GHz, 11 | 2.458 GHz, 11 |
| efficiency at 2.440 GHz, 0.5 pF on iref | not run | 8.15 % (F3) | 8.01 % (X4) |
| feedthrough | −68.9 dBc | −75.7 dBc | −77.1 dBc |
| settle err, codes 0 and 3 | 0.25 and 0.06 % | 0.22 and 0.38 % | 0.30 and 0.51 % |
| nf off nb 500 ns after enable, codes 0 and 3 | 0.07 and 0.33 mV | 0.01 and 0.51 mV | 0.59 and 1.52 mV |
| window opens | 498 ns | 308 ns | 298 ns |
| tank amplitude, code 0 | 0.392 V | 0.460 V | 0.480 V |
| class-C ratio, code 0 | 1.46 | 1.36 | 1.41 |
| tune, top code | 2.079 to 2.661 GHz, 42.1 MHz | 2.289 to 2.871 GHz, 58.1 MHz | 2.288 to 2.855 GHz, 57.1 MHz |
| phase margins | 87.6°, 88.8° | 86.9°, 86.9° | 87.7°, 89.4° |

Every locked row holds at the crossings, and the efficiency at
slow_devices_low_passives, with the carrier on 2.44 GHz, holds by 0.005
points. Three of the project's rows miss at the crossings and are listed
in `signoff/pending`: the tank amplitude at the lowest power code at
slow_hot (0.392 V against 0.4 V, while the tank settles and stays in class
C), the window's opening at slow_hot (498 ns against 490 ns), and the
filtered gate at slow_devices_low_passives (1.52 mV at code 3 and 1.77 mV
with the reference 20 % low, against 1 mV), where the window, timed by the
low passives, opens at 298 ns while the slow devices are still starting the
tank. The settling error there is 0.51 %. The loops' separation and the
bank-step rows miss there as at every corner, the overshoot after a bank
step most at slow_hot (45.5 % at the top code, 65.2 % at the lowest). The
crossing of fast devices, high passives, −40 C and 1.89 V, where the first
cut squegged, is the corner fast_cold of the sign-off.

## CPU time

Run T3 timed each bench with `/usr/bin/time` around `signoff sim ... --corner
C --samples 0` on the design of run F2, after the wrdata mend, all sixteen
benches and corners at once on 8 cores, so each figure is user CPU time
under about four runs to a core and stands 20 to 35 % above what the same
run takes in CI. settle was timed before the reference rows moved to runs
that end at 2050 ns, so it holds six full runs a corner.

| bench | runs a corner | tt | slow_cold | fast_hot | fast_cold |
|---|---|---|---|---|---|
| tx | 1 | 189 s | 183 s | 180 s | 188 s |
| settle | 6 (codes 0 and 3 at the reference 0.8, 1 and 1.2) | 708 s | 711 s | 688 s | 731 s |
| tune | 2 (codes 3 and 0) | 801 s | 818 s | 771 s | 832 s |
| loops | 1 | 7 s | 7 s | 7 s | 7 s |

The model benches print their own CPU time: `model` 739 s and `class_c`
272 s in run F2. Every run that CI makes, with its CPU time from T3 (or, for
the model, from F2):

| run | rows | faults | CPU a run | CPU in CI |
|---|---|---|---|---|
| tx | 4 corners and 10 mismatch samples at tt | none | 185 s | 2590 s |
| settle to 3050 ns | 8 (4 corners, codes 0 and 3) | 8 (`window_stays_closed`) | 118 s | 1890 s |
| settle to 2050 ns (`steps=0`) | 16 (the reference 0.8 and 1.2) | 8 (`mirror_on_unfiltered_gate`) | about 80 s | about 1920 s |
| tune | 8 (4 corners, codes 3 and 0) | none | 403 s at 20 ps (about 300 s at 30 ps, run B6) | 3220 s at 20 ps |
| loops | 4 | 4 (`bias_loop_polarity`) | 7 s | 56 s |
| model | 1 | none | 739 s | 739 s |
| class_c | 1 | 1 (`ctail_segments_swapped`, after a rebuild of the netlists and the extraction) | 272 s | 544 s |
| tx with the vtune trim (crossing.toml) | 1 (fast_hot_low_supply, 0.5 pF on iref) | none | about 370 s (the wall time of run W3's tx, design notes) | about 370 s |
| settle to 2050 ns (crossing.toml) | 2 (codes 0 and 3) | 2 (`window_opens_at_enable`) | about 80 s | about 320 s |
| core.toml, builds and tests | DRC, LVS, the tank's AC runs, the layout fault, the netlists, the drawing and extraction twice, pytest | | | about 200 s |

With T3's contention this adds up to about 12100 s; CI's own runs take
less, and `.ci/run` prints what they took. Run S10, the clean-clone `.ci/run`
of that configuration with tune at 20 ps, exited 0 but printed 10890 s
(181 min) of CPU, one minute over the budget. The savings that keep CI
inside 180 CPU-minutes: tune runs at 30 ps of largest step (its figures at
10 to 30 ps in the design notes, "Tune's time step"), and the reference rows and their fault run settle
only to the end of its settling window, a third shorter, at 30 ps (their
settling error moved by under 0.3 points in run B6). Four more were
tried and not kept because their figures moved: the model's running tank
at 20 ps (its ISF then failed its linearity check, run M5), tx's transmit run at 20 ps
(efficiency at tt from 12.54 to 12.47 %, run T4), tx's code search at 40 ps
(another code at fast_cold) and settle's runs with the loop steps at 30 ps
(their loop-step figures moved by up to three points), both in run B6.

Run S11 is the same `.ci/run` at the commit with these savings, 8616519: it
exited 0 with 157 tests passed, the core SIGNOFF PASS and the cell SIGNOFF
OPEN with every failure listed in `signoff/pending` (phase_noise,
loop_separation, step_alive and step_overshoot at both power codes), all
five circuit faults caught, and printed 2117 s of wall and 9411 s (156 min)
of CPU on 8 cores. Run S12, the same at the next commit (83d3d2f), which
changes only the documents, exited 0 with the same verdicts and figures and
printed 2020 s of wall and 8814 s (146 min) of CPU.

Run S14 is the same `.ci/run` at d4c38de, the design described here with
the crossing's configuration: it exited 0 with 157 tests passed, the core
and the crossing SIGNOFF PASS, the cell SIGNOFF OPEN with every failure
listed, all five circuit faults caught and F3's figures, and printed 2721 s
of wall and 10860 s (181 min) of CPU, a minute over the budget. The fault
`window_opens_at_enable` then reran settle at the four corners and both end
codes, about 1400 s of run time in S14; it now reruns the crossing's two
short runs (49 s of wall in a `signoff run signoff/crossing.toml`, where nf
was 197 and 199 mV off nb). Run S15 is the same `.ci/run` at the commit that
moves it, cc570e2: it exited 0 with 157 tests passed, the core and the
crossing SIGNOFF PASS (the fault caught there), the cell SIGNOFF OPEN with
only the listed rows failing and its four faults caught, every figure equal
to F3's, and printed 2203 s of wall and 9561 s (159 min) of CPU on 8 cores.
Run S18, the same `.ci/run` at 4f479a2, after the trim's holds were put in
time order and with changes to the documents, exited 0 with the same
verdicts and figures and printed 2012 s of wall and 8962 s (149 min) of CPU.

`.ci/run` prints its wall and CPU time at its end, the CPU time taken from
the shell's own count of its finished children. Run S5 is `.ci/run` on a
clean clone with an empty HOME and `PDK` unset, at the commit that corrects
the phase-noise estimate, with the circuit unchanged: 137 tests passed, the
core SIGNOFF PASS, the cell SIGNOFF OPEN with 23 of 28 rows met and every
failure in `signoff/pending`, both circuit faults caught, and the model gave
the figures of run M2 again (−100.92 dBc/Hz). It printed 2140 s of wall time
and 6870 s (114 min) of CPU on 8 cores, of which the faults check took 811 s
of wall, most of it the model's fault with its rebuild and the model's
longer estimate.

Run S6, at the design with the filtered reference, printed 1850 s of wall
time and 9413 s (156 min) of CPU on 8 cores: the cell's rows took 1349 s of
wall and the faults check 422 s. The model's phase-noise estimate is now the
bench `model` alone (833 s of CPU in run M3), and its class-C runs are the
bench `class_c` (about 300 s), so the Ctail fault reruns only the latter.
The two faults of the start-up window reran settle at the four corners and
both end codes each, about 12 CPU-minutes apiece. S6 exited 2 on two counts,
both mended before the landing: the three tuning rows at fast_cold, listed
as pending, were met, and the fault `window_opens_at_enable`, planted as a
timer resistor a hundred times too short, killed the tank, so settle's post
stopped without figures and signoff counted the row as not measured rather
than failed. A timer resistor ten times too short (run S7) still stopped the
tank at slow_cold, lowest code, with the same result. The fault is now the
timer capacitor drawn at a quarter of its area, which opens the window 78 to
123 ns after enable with the tank running at every corner (nf 16 to 49 mV
off nb in `signoff sim` runs of the patched copy at the four corners).
Run S8 is the same `.ci/run` at the commit with that fault, 00bf7ae: it
exited 0, with every figure of S6, the cell SIGNOFF OPEN with only
`phase_noise` and `loop_separation` failing, both listed, all four faults
caught, and 1691 s of wall and 8688 s (144 min) of CPU on 8 cores.
