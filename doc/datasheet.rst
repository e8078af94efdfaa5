stiltstack: 2.44 GHz transmit cell
==================================

stiltstack is the transmit cell of a BLE beacon in SKY130. A class-C VCO at
1.22 GHz and a boosted common-gate PA share one DC current from a single
1.8 V rail. The PA is fed from the tank coil's centre tap, where the
oscillator's current pulses carry their second harmonic, and it drives a
high-pass L-match into a 50 ohm antenna at 2.44 GHz. The two PA halves take
opposite tank phases through a 3-bit capacitive divider, which keeps the PA's
second-harmonic transconductance g2 above 2·ωLO·Ctail at low power, so the
oscillator stays in class C at every power code.

The cell has no logic and no calibration. Power, bank and divider codes are
static CMOS-level pins, and a fractional-N PLL outside the cell is expected to
choose the bank code and drive vtune.

Every electrical figure below comes from the extracted core (capacitance
only) with the OTAs and the bias cell as schematics, unless it is marked as a
model estimate. Each figure names the run that made it (see Runs).

Block diagram
-------------

::

   vdd ─┬──────────────┬──────────────────────────── Lpa 7.2 nH ──┐
        │              │                                          pa_d ── Cm 0.50 pF ── rfout ── 50 ohm
        │       ota_headroom ── vgpa ── 6 k ── divider[2:0] ── ga, gb ── PA (2 × 200 um lvt)
        │       − ct  + vctref                                    │ ct, 0.70 V
        │                                              Ltank 4.8 nH, centre tap
        │                                            tp ──────────┴────────── tn
        │                          bank[3:0], varactors (vtune, vmod) on tp and tn
        │                                              pair (M1, M2, Cc, Rb)
        │       ota_bias ── vg ──────────────────────────────┘     │ tail, 0.20 V
        │       − tail  + vtref                            tail mirror, Ctail (pwr[1:0], en)
        └── bias (iref 10 uA, en) ── nb, vtref, vctref, OTA currents

ota_bias holds the tail node at vtref (vdd/9) through the pair's gate bias vg,
and ota_headroom holds the centre tap at vctref (7/18 vdd) through the PA gate
bias vgpa. Both loops drive source followers, so each OTA senses its node on
the inverting input.

Typical performance
-------------------

At tt (typical devices and passives, 1.8 V, 27 C), top power code, the bank
code nearest 2.44 GHz (code 8), mid vtune, run F3:

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - output power into 50 ohm
     - −0.79 dBm at 2.444 GHz
   * - TX efficiency, all DC power
     - 12.5 %
   * - supply power
     - 6.66 mW
   * - 1.22 GHz feedthrough at the antenna
     - −55.8 dBc, worst of 10 mismatch samples
   * - amplitude error 500 ns after enable
     - 0.22 %
   * - phase noise at 2.5 MHz
     - −112.0 dBc/Hz, a model estimate, against −120 (not met)

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - vdd, vss
     - supply
     - 1.71 to 1.89 V rail and ground
   * - iref
     - in
     - 10 uA reference current, sunk by the cell; iref takes an on-chip
       source with little capacitance of its own on the pin (the benches use
       an ideal source); a few picofarads on iref, as a pad and board trace
       add, leave the output unsettled 500 ns after enable
   * - en
     - in
     - enable, CMOS level; low pulls nb, vg and vgpa to ground
   * - pwr0, pwr1
     - in
     - power code, CMOS levels
   * - bank0 to bank3
     - in
     - coarse tuning code, binary, bank0 the smallest step; a step that
       turns on bank1, bank2 or bank3, alone or with other bits, stops the
       tank for tens of nanoseconds at every corner (see Limitations)
   * - div0 to div2
     - in
     - PA divider code; each bit adds 0.1, 0.2 or 0.4 pF of shunt
       capacitance at both PA gates
   * - vtune
     - in
     - channel varactor control, 0.3 V to vdd − 0.3 V
   * - vmod
     - in
     - GFSK varactor control, 1.05 V ± 0.2 V
   * - rfout
     - out
     - to the 50 ohm antenna, through the on-chip series capacitor Cm

Control pins are CMOS inputs with no pull-up or pull-down. The benches drive
every control pin through 1 kohm with 100 ps edges.

Operation
---------

Start-up
~~~~~~~~

1. Bring vdd up and the 10 uA reference on, with en low. The reference is
   then sunk to ground inside the bias cell, the OTAs and the tail mirror
   draw no current, and nb, vg and vgpa are held at ground. Keep en low
   until vdd and the reference have been steady for some microseconds; the
   reference string's filter capacitors charge after power-up, and en
   raised a few hundred nanoseconds after a fast supply ramp leaves the
   output unsettled 500 ns after enable.
2. Set the power code, the divider code of that power code (table below) and
   the bank code.
3. Raise en. A detector in the bias cell speeds nb up until it is within
   about 90 mV of its final value, and a start-up window, timed by an RC in
   the bias cell, shorts the reference filter and drives nb through a
   follower at 100 uA until it opens 299 to 435 ns after enable (run F3). The
   mirror's filtered gate nf is then within 1 mV of its final value (0.36 mV
   at worst over the corners, 0.34 mV at fast devices, 1.71 V and 85 C with
   0.5 pF on iref, run F3, extracted core). The two
   loops bring the tail node and the centre tap to their references. The
   oscillator starts from its own noise; the benches give it only a 1 fC
   kick into one tank node.
4. The output amplitude is within 10 % of its final value 500 ns after
   enable at both end power codes and every corner (worst 0.58 % at
   slow_cold, lowest power code, run F3).
5. The PLL's coarse tuning then chooses the bank code. A step of the bank
   code disturbs the tank, and a step that turns on bank1, bank2 or bank3,
   alone or with other bits, stops the tank for tens of nanoseconds at every
   corner (see Limitations).

Power code
~~~~~~~~~~

The tail mirror copies the 10 uA reference with a base segment of 231
units and two switched segments of 55 (pwr0) and 110 (pwr1) units, and Ctail
is switched with the same bits, so that g2 stays above 2·ωLO·Ctail at every
code. Each power code has one divider code, held in ``spice/codes.spice``
and used by every bench and the model. Stack current, Ctail and the class-C
ratio are from the model's runs of the cell at tt (run M1); output power and
efficiency from ``make sweep-power`` at tt (run P1).

.. list-table::
   :header-rows: 1

   * - power code
     - divider code
     - stack current
     - Ctail
     - g2 / (2 ωLO Ctail)
     - output power
     - efficiency
   * - 0
     - 0
     - 2.08 mA
     - 3.28 pF
     - 1.32
     - −6.15 dBm
     - 6.09 %
   * - 1
     - 0
     - 2.58 mA
     - 4.58 pF
     - 1.05
     - −3.55 dBm
     - 9.06 %
   * - 2
     - 0
     - 3.08 mA
     - 5.83 pF
     - 1.11
     - −1.85 dBm
     - 11.31 %
   * - 3
     - 0
     - 3.57 mA
     - 7.11 pF
     - 1.83
     - −0.77 dBm
     - 12.57 %

Bank code
~~~~~~~~~

Output frequency in GHz at each bank code, from vtune at vdd − 0.3 V to vtune
at 0.3 V, top power code, from tune in run S3 (its ``tune_codes.txt`` at each
corner). The frequency falls as vtune rises.
In run F3, on the design described here, the top power code covers 2.087
to 2.643 GHz at fast_cold with 43.6 MHz of least overlap, and the lowest
power code 2.098 to 2.733 GHz there; the table below is of run S3.

.. list-table::
   :header-rows: 1

   * - bank code
     - tt
     - slow_cold
     - fast_hot
   * - 0
     - 2.645 to 2.766
     - 2.510 to 2.603
     - 2.768 to 2.910
   * - 1
     - 2.610 to 2.731
     - 2.479 to 2.573
     - 2.732 to 2.871
   * - 2
     - 2.570 to 2.687
     - 2.442 to 2.535
     - 2.691 to 2.824
   * - 3
     - 2.539 to 2.652
     - 2.413 to 2.501
     - 2.659 to 2.788
   * - 4
     - 2.499 to 2.617
     - 2.378 to 2.464
     - 2.617 to 2.746
   * - 5
     - 2.470 to 2.574
     - 2.349 to 2.431
     - 2.587 to 2.707
   * - 6
     - 2.436 to 2.537
     - 2.317 to 2.398
     - 2.551 to 2.667
   * - 7
     - 2.409 to 2.507
     - 2.291 to 2.369
     - 2.524 to 2.637
   * - 8
     - 2.375 to 2.463
     - 2.263 to 2.306
     - 2.487 to 2.600
   * - 9
     - 2.346 to 2.437
     - 2.233 to 2.305
     - 2.459 to 2.564
   * - 10
     - 2.317 to 2.405
     - 2.206 to 2.276
     - 2.428 to 2.530
   * - 11
     - 2.292 to 2.377
     - 2.181 to 2.249
     - 2.403 to 2.501
   * - 12
     - 2.262 to 2.348
     - 2.154 to 2.225
     - 2.372 to 2.468
   * - 13
     - 2.238 to 2.318
     - 2.131 to 2.195
     - 2.347 to 2.440
   * - 14
     - 2.213 to 2.290
     - 2.107 to 2.169
     - 2.321 to 2.411
   * - 15
     - 2.191 to 2.266
     - 2.086 to 2.146
     - 2.299 to 2.386

Adjacent codes overlap by at least 15.0 MHz (slow_cold) at the top power
code and 31.8 MHz (slow_cold) at the lowest.

Tuning gains
~~~~~~~~~~~~

The channel varactor's gain is the frequency change over vtune's 1.2 V span
at 1.8 V: about −100 MHz/V at bank code 0 and −63 MHz/V at bank code 15 at
tt (run S3). The GFSK varactor's gain, from the gfsk bench at bank code 9
with vmod at 1.05 V and then 0.2 V above and below it (run G1):

.. list-table::
   :header-rows: 1

   * - corner
     - carrier (GHz)
     - vmod + 0.2 V (kHz)
     - vmod − 0.2 V (kHz)
     - mean gain (MHz/V)
   * - tt
     - 2.410
     - −140
     - +141
     - −0.71
   * - slow_cold
     - 2.294
     - −135
     - +107
     - −0.61
   * - fast_hot
     - 2.513
     - −119
     - +160
     - −0.70
   * - fast_cold
     - 2.309
     - −145
     - +104
     - −0.62

Within its range of ±0.2 V, vmod gives about ±140 kHz at tt (run G1,
extracted core), short of the ±250 kHz of modulation index 0.5 at 1 Mb/s,
and a wider swing falls short as well, because the gain falls away from
1.05 V. The gain falls by about 14 % at the cold corners, where the curve is
also less symmetric.

The divider code shifts the frequency through its shunt capacitance at the
PA gates. At tt, bank code 9, top power code (``make sweep-divider``, run D1):

.. list-table::
   :header-rows: 1

   * - divider code
     - output frequency (GHz)
     - shift from code 0 (MHz)
   * - 0
     - 2.4102
     - 0.0
   * - 1
     - 2.4014
     - −8.8
   * - 2
     - 2.3931
     - −17.1
   * - 3
     - 2.3850
     - −25.2
   * - 4
     - 2.3765
     - −33.7
   * - 5
     - 2.3695
     - −40.7
   * - 6
     - 2.3627
     - −47.5
   * - 7
     - 2.3564
     - −53.8

Every power code uses divider code 0, so the shift matters only to a user who
changes the table.

Electrical characteristics
--------------------------

The rows of the specification, at the top power code unless noted, over the
corners tt, slow_cold (ss, 1.71 V, −40 C, high passives), fast_hot (ff,
1.89 V, 85 C, low passives) and fast_cold (ff, 1.89 V, −40 C, high passives).
Least and worst are over the corners where the row applies. Source is the
extracted core unless it says model.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - best
     - typical (tt)
     - worst
     - where worst
     - run
   * - output power at 2.44 GHz, tt alone
     - ≥ −4 dBm
     - −0.79
     - −0.79
     - −0.79 dBm
     - tt
     - F3
   * - output frequency, tt alone
     - 2.40 to 2.4835 GHz
     - 2.444
     - 2.444
     - 2.444 GHz
     - tt
     - F3
   * - output power at 2.44 GHz
     - ≥ −4 dBm
     - +0.44
     - −0.79
     - −2.32 dBm
     - fast_hot
     - F3
   * - TX efficiency at tt
     - ≥ 12 %
     - 12.5
     - 12.5
     - 12.5 %
     - tt
     - F3
   * - TX efficiency
     - ≥ 8 %
     - 16.3
     - 12.5
     - 8.5 %
     - fast_hot
     - F3
   * - TX efficiency at ff, 1.71 V, 85 C, low passives, carrier trimmed to
       2.440 GHz, 0.5 pF on iref
     - ≥ 8 %
     - —
     - —
     - 8.15 %
     - fast_hot_low_supply
     - F3
   * - TX efficiency, stretch
     - ≥ 15 %
     - 12.5
     - 12.5
     - 12.5 %, not met
     - tt
     - F3
   * - supply power at tt
     - ≤ 7.5 mW
     - 6.66
     - 6.66
     - 6.66 mW
     - tt
     - F3
   * - supply power over 10 mismatch samples
     - ≤ 7.5 mW
     - 6.19
     - —
     - 7.14 mW
     - tt
     - F3
   * - lowest tuned frequency
     - ≤ 2.39 GHz
     - 2.079
     - 2.184
     - 2.292 GHz
     - fast_hot
     - F3
   * - highest tuned frequency
     - ≥ 2.50 GHz
     - 2.893
     - 2.753
     - 2.589 GHz
     - slow_cold
     - F3
   * - least overlap of adjacent bank codes
     - ≥ 0 MHz
     - 62.4
     - 50.7
     - 35.9 MHz
     - slow_cold
     - F3
   * - amplitude error 500 ns after enable, codes 0 and 3
     - ≤ 10 %
     - 0.10
     - 0.30
     - 0.58 %
     - slow_cold, code 0
     - F3
   * - 1.22 GHz feedthrough, 10 mismatch samples
     - ≤ −30 dBc
     - −71.5
     - —
     - −55.8 dBc
     - tt
     - F3
   * - bias loop phase margin, silent point
     - ≥ 45°
     - 87.5
     - 87.2
     - 87.0°
     - slow_cold
     - F3
   * - headroom loop phase margin, silent point
     - ≥ 45°
     - 87.3
     - 86.1
     - 83.9°
     - fast_cold
     - F3
   * - phase noise at 2.5 MHz, model estimate
     - ≤ −120 dBc/Hz
     - —
     - −112.0
     - −112.0 dBc/Hz, not met
     - tt
     - F3
   * - phase noise, stretch, model estimate
     - ≤ −126 dBc/Hz
     - —
     - −112.0
     - −112.0 dBc/Hz, not met
     - tt
     - F3
   * - model output power against the transistors
     - ≤ 1 dB
     - —
     - 0.27
     - 0.27 dB
     - tt
     - F3

For the rows over mismatch samples the table gives the best and the worst
sample of run F3, and no typical figure. The phase margins are taken at the DC operating point, where the
oscillator does not run; the loop-step rows of ``signoff/stiltstack.toml`` hold both loops with
the oscillator running (at most 12.9 % overshoot and 1.1 % ringing, run F3).

Coils and match
---------------

The coils are outside the core and are lumped models in
``spice/coils.spice``. A coil that replaces them must keep these values.

.. list-table::
   :header-rows: 1

   * - element
     - value
   * - tank coil
     - 4.8 nH differential, two halves of 1.6 nH coupled by 0.5, centre
       tapped; 1.84 ohm in each half (Q 10 at 1.22 GHz), tc1 3.5e-3/K;
       50 fF to ground at each end, 25 fF at the centre tap
   * - PA shunt coil
     - 7.2 nH from vdd to pa_d, 13.8 ohm (Q 8 at 2.44 GHz), tc1 3.5e-3/K;
       35 fF to ground at each end
   * - match capacitor Cm
     - on chip, cap_mim_m3_1 15.75 um × 15.75 um, from pa_d to rfout
   * - rfout pad
     - about 120 fF with its ESD

The shunt coil and Cm form the high-pass L-match, which transforms the 50 ohm
antenna to about 400 ohm at the PA drain and feeds the PA's DC current. With
the coil's own loss in parallel, the model's AC run of the match with the PA
off gives a drain resistance of 230 ohm and a network efficiency of 0.67
(run M1).

Phase noise estimate
--------------------

ngspice has no periodic noise analysis and its devices are silent in
transient, so the phase noise is an estimate of the model and is labelled so
wherever it appears. The model measures the tank's impulse sensitivity
function by injecting small charges at 20 phases of the running oscillator,
reads the noise densities of every device from .noise at the operating point,
each referred to the port through which it reaches the tank, and measures
the frequency modulation that a small current at 2.5 MHz into each such port
causes. White noise near the carrier enters through the ISF, low-frequency
noise through the measured modulation. The PA doubles the tank's phase at the
same offset, so the output's density is the tank's plus 6.02 dB.

In run M3 the estimate is −112.0 dBc/Hz at 2.5 MHz from the 2.44 GHz
carrier at tt, against the specification's −120 dBc/Hz, so the row is not
met. The ISF's rms value is 0.76 and its mean 0.014, and the tank's charge
swing qmax is 3.2 pC; halving the injected charge halved the phase shift
(ratio 0.49). Run F3, on the design with the start-up window's ten-unit
follower, gives −111.98 dBc/Hz with every share below within 0.1 dB of
run M3's. Each share is referred to the 2.44 GHz output:

.. list-table::
   :header-rows: 1

   * - share
     - how it reaches the tank
     - largest source, its density and transfer at 2.5 MHz
     - share at 2.5 MHz (estimate)
   * - headroom loop (ota_headroom, the ib2 copy, the vctref tap)
     - vctref, 1.27 MHz/uA
     - ota_headroom's input pair, 2.0·10⁻²⁴ A²/Hz each at vctref
     - −114.1 dBc/Hz
   * - bias loop (ota_bias, the ib1 copy, the vtref tap)
     - vtref, 1.79 MHz/uA
     - ota_bias's nmos loads, 7.6·10⁻²⁵ A²/Hz each at vtref
     - −117.3 dBc/Hz
   * - tail mirror units and their switches
     - tail current, 11.7 MHz/mA
     - the base segment, 2.9·10⁻²¹ A²/Hz
     - −126.6 dBc/Hz
   * - tail node near 2f (every device but the pair and the coil)
     - the pair's switching, effective ISF 0.34
     - the tail mirror, 9.3·10⁻²² A²/Hz at the tail
     - −126.6 dBc/Hz
   * - cross-coupled pair and its gate resistors
     - the ISF, weighted by conduction
     - each device, 2.0·10⁻²² A²/Hz across the tank
     - −128.8 dBc/Hz
   * - varactor gate bias resistors
     - the tune varactor's gate, 0.20 MHz/uA
     - each tune gate's resistor, 1.8·10⁻²⁴ A²/Hz
     - −133.1 dBc/Hz
   * - vtune and vmod pins
     - vtune, 0.063 MHz/uA
     - the 1 kohm source on vtune, 1.7·10⁻²³ A²/Hz
     - −136.8 dBc/Hz
   * - tank coil loss
     - the ISF
     - each half, 2.3·10⁻²³ A²/Hz across the tank
     - −136.9 dBc/Hz
   * - nb reference, filtered
     - tail current, 11.7 MHz/mA
     - the filter resistor, 1.5·10⁻²² A²/Hz at the tail
     - −141.5 dBc/Hz
   * - every other device
     - the ISF
     - a pair switch, 1.5·10⁻²⁴ A²/Hz
     - −148.4 dBc/Hz

Inside the two loops the shares split as follows (run M3, from the bench's
``pn_terms.txt``): ota_headroom −114.2 and ota_bias −117.4 dBc/Hz, the ib2
copy −131.8 and the ib1 copy −135.7, the tap filters' resistors −138.7
(vtref) and −142.0 (vctref), and the string itself −152.8 and −153.9. The
transfers are those of the tank (the output moves twice as far). ota_bias's
share comes mostly from its nmos loads and ota_headroom's from all four of
its devices alike. The stack current's transfer at 2.5
MHz lags the static one by 18.8°, and it is smaller: a 50 uA step taken once
the cell has settled moves the tank by −14.6 MHz/mA. Devices that reach the
tank through more than one port count at each.

The filter takes the nb diode from −101.5 dBc/Hz (run M2, unfiltered) to
−153.2, and the filter resistor's own noise, −141.8, is now the reference's
share. The vtref and vctref taps, filtered at about 25 kHz, took the string
from −115.5 and −115.4 to under −150, so the loops' own OTAs remain. The
design notes record the attempts to quiet them ("Slowed headroom OTA",
"Bias OTA variants") and the longer mirror units ("Longer mirror units and
the window's loop"). Run M1 gave −90.3 dBc/Hz for the first circuit and
evaluated the tank at half the output's offset ("Phase-noise estimate at
half the offset").

.. figure:: plots/phase_noise.png

   Phase noise of the 2.44 GHz output at tt, top power code, against offset,
   with each share (model estimate, run M3). The dashed line is the
   specification's −120 dBc/Hz, the dotted one the 2.5 MHz offset. Between
   zero and 2.5 MHz the tail's and vtref's transfers follow one pole through
   their static and measured values, and every other transfer is held at its
   value at 2.5 MHz.

The model
---------

The Python model in ``model/`` runs as two command benches at tt. ``class_c``
takes the centre-tap current of a short transient of the cell at each power
code and computes its Fourier terms, the PA's g2 and the class-C ratio.
``model`` runs the same transient at the top code, takes the network's
resistance and efficiency from an AC run, the stack efficiency
ηPA·(1 − V(ct)/VDD), the output power that these predict, and the phase-noise
estimate. Run F3 gives these figures:


.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - stack current, top code
     - 3.57 mA
   * - centre-tap current at 2f, and its share of the DC
     - 3.19 mA, 0.89
   * - V(ct)
     - 0.699 V
   * - drain resistance RNW and network efficiency ηNW, at 2f
     - 230 ohm, 0.67 (Rp 703 ohm)
   * - PA efficiency ηPA and stack efficiency ηPA·(1 − V(ct)/VDD)
     - 0.30, 0.18
   * - efficiency predicted, all DC power
     - 11.8 %
   * - output power, model and transistors
     - −1.04 and −0.77 dBm (0.27 dB apart; the specification allows 1 dB)
   * - least g2 / (2 ωLO Ctail) over the power codes
     - 1.03 (power code 1; 1.30, 1.08 and 1.77 at the others)
   * - CPU time of the benches
     - ``model`` 847 s and ``class_c`` 288 s on one core, on a machine
       shared with other runs, against the plan's 15 min

The class-C row of the model (``model_class_c``, at least 1, from the
``class_c`` bench) is the one that the planted fault ``ctail_segments_swapped`` must fail: it swaps the sizes of
the two switched Ctail segments in the schematic and the drawing alike.

Plots
-----

Each plot is made by ``scripts/plots.py`` (``make plots``) from the files that
the named run wrote, except the layout, which ``layout/plot.py`` draws from
the GDS that ``make layout`` builds.

.. figure:: plots/spectrum.png

   Output spectrum into 50 ohm at tt, top power code, 600 ns to 1 us after
   enable (tx, run S3, extracted core).

.. figure:: plots/startup.png

   Output amplitude from enable at 10 ns at both end power codes, tt, bank
   code 8 (settle, run S3, extracted core). The dashed line is 500 ns after
   enable.

.. figure:: plots/tuning.png

   Output frequency at every bank code and both vtune ends, top power code
   (tune, run S3, extracted core). The band 2.39 to 2.50 GHz is shaded.

.. figure:: plots/power_codes.png

   Output power and efficiency at each power code, tt (tx, run P1, extracted
   core).

.. figure:: plots/isf.png

   Impulse sensitivity function of the tank at tt, top power code, from
   charge injection (model, run M3). The phase-noise figure made from it is
   an estimate.

.. figure:: plots/core_layout.png

   The drawn core, 370.1 um × 653.8 um (``layout/plot.py``).

Longer records
--------------

These are make targets run outside CI. Their results are recorded here,
failures too.

Power code (run P1, ``make sweep-power``, tt, bank code 9 chosen at every
code): output power −6.15, −3.55, −1.85 and −0.77 dBm and efficiency 6.1,
9.1, 11.3 and 12.6 % from the lowest to the top code, with 3.98 to 6.67 mW
of supply power. The specification's rows apply at the top code; at the
lower codes the make target reports them as missed (exit 2), which is
expected.

Supply pushing (run V1, ``make sweep-supply``, tt):

.. list-table::
   :header-rows: 1

   * - vdd
     - output power
     - efficiency
     - supply power
     - frequency
     - PA peak VDS
   * - 1.71 V
     - −1.15 dBm
     - 12.2 %
     - 6.29 mW
     - 2.4107 GHz
     - 1.80 V
   * - 1.80 V
     - −0.77 dBm
     - 12.6 %
     - 6.67 mW
     - 2.4134 GHz
     - 1.88 V
   * - 1.89 V
     - −0.43 dBm
     - 12.8 %
     - 7.05 mW
     - 2.4150 GHz
     - 1.95 V

The carrier moves by 2.4 MHz over the supply range at a held bank code
(about 13 MHz/V). Every row holds; the make target exits 0 apart from the
stretch row.

Temperature (run T1, ``make sweep-temperature``, tt devices and passives,
1.8 V):

.. list-table::
   :header-rows: 1

   * - temperature
     - output power
     - efficiency
     - bank code, frequency
     - pair least VDS
     - PA peak VDS
   * - −40 C
     - +0.22 dBm
     - 15.8 %
     - 7, 2.4636 GHz
     - −0.010 V
     - 2.03 V
   * - 0 C
     - −0.21 dBm
     - 14.3 %
     - 9, 2.4125 GHz
     - 0.020 V
     - 1.95 V
   * - 27 C
     - −0.77 dBm
     - 12.6 %
     - 9, 2.4134 GHz
     - 0.039 V
     - 1.88 V
   * - 85 C
     - −2.29 dBm
     - 8.9 %
     - 7, 2.4737 GHz
     - 0.074 V
     - 1.71 V

At 85 C the efficiency (8.9 %) is under the 12 % that the specification sets
at typical; the specification's typical corner is 27 C, and the row for
every corner (8 %) holds. At −40 C the PA peaks at 2.03 V, because the stack
current is flat over temperature (see Limitations).

Mismatch (run MM1, ``make mismatch``: 100 fixed-seed samples of tx at tt,
the pair, PA and mirror devices drawn; the bank code is searched again in
each sample):

.. list-table::
   :header-rows: 1

   * - figure
     - least
     - median
     - most
   * - output power
     - −1.43 dBm
     - −0.82 dBm
     - −0.29 dBm
   * - efficiency
     - 11.8 %
     - 12.5 %
     - 12.9 %
   * - supply power
     - 6.07 mW
     - 6.63 mW
     - 7.39 mW
   * - 1.22 GHz feedthrough
     - −82.0 dBc
     - −62.8 dBc
     - −50.0 dBc
   * - output frequency
     - 2.409 GHz
     - 2.420 GHz
     - 2.474 GHz
   * - PA peak VDS
     - 1.80 V
     - 1.87 V
     - 1.94 V

Every sample meets the rows that the specification holds over mismatch
(supply power, at most 7.39 mW against 7.5, and feedthrough, at most
−50.0 dBc against −30). The efficiency's 12 % at typical is a row of the
nominal cell only, and 6 of the 100 samples fall under it, down to 11.8 %.
The make target exited 0.

Limitations
-----------

- A step of the bank code that turns on bank1, bank2 or bank3, alone or
  with other bits, stops the tank for tens of nanoseconds at every corner:
  60 to 80 ns at fast_cold after the step from code 7 to 8 (run B2), and
  it restarts 31 to 54 % above its settled swing (run S11). At fast_cold a
  step that turns bank0 on, and every vtune step, keeps at least 88 % of
  the swing (run B1). All three runs are of the extracted core. The
  recovery rows ``step_alive`` and ``step_overshoot`` are listed as not
  met. Within 150 ns of every step the swing is within 2.6 % of its settled
  value (run S11, extracted core), so a PLL's coarse tuning should allow
  150 ns after a bank step before it counts cycles. A thermometer-coded
  bank, one unit a step, is the mend found (see the design notes).
- The model estimates the phase noise at −112.0 dBc/Hz at 2.5 MHz (run F3),
  against the specification's −120 dBc/Hz (see Phase noise estimate). The
  two OTAs' own noise sets it.
- The two loops' unity-gain frequencies with the oscillator running stand
  1.1 to 1.9 apart, not the 3 that the plan asks for. Both loops damp a step
  at every corner.
- The OTAs and the bias cell draw about 0.13 mA, over the 0.10 mA that the
  phase-noise budget allows them.
- The stack current is flat over temperature, so the tank grows when cold
  and the pair enters triode at its peak (least VDS −15 mV at slow_cold).
- At slow_hot the tank amplitude at the lowest power code is 0.392 V, under
  the project's 0.4 V floor, although the cell settles and stays in class C,
  and the start-up window opens at 498 ns, past the project's 490 ns (run
  X3). At slow devices with low passives, 1.71 V and 85 C, the window opens
  at 298 ns while the tank is still starting, and the filtered gate is
  1.52 mV off its final value 500 ns after enable at the top power code,
  against 1 mV; the output settles within 0.51 % there, and the efficiency
  with the carrier on 2.44 GHz is 8.01 % (run X4).
- Efficiency at tt is 12.5 % (run F3), short of the 15 % stretch target, and 6 of 100
  mismatch samples at tt fall under 12 % (11.8 % the least, run MM1).

Runs
----

.. list-table::
   :header-rows: 1

   * - run
     - what was run
   * - S3
     - ``.ci/run`` on a clean clone with an empty HOME on 2026-12-22 at the
       design before the filtered reference: ``signoff run`` on ``signoff/core.toml`` and
       ``signoff/stiltstack.toml``, four corners, ten fixed-seed mismatch
       samples of tx at tt
   * - S4
     - ``.ci/run`` on a clean clone at the commit that adds the model and
       this datasheet, the same circuit: every figure of S3 again, the model
       bench with the figures of M1, and both circuit faults caught
   * - M1
     - ``signoff sim signoff/stiltstack.toml model --corner tt`` on the same
       design, with the phase-noise estimate at half the offset
   * - M2
     - the same command on the same design with the corrected estimate
   * - M3
     - ``signoff sim signoff/stiltstack.toml model --corner tt`` on the
       design with the filtered reference and its first start-up window
   * - C1
     - ``signoff sim signoff/crossing.toml BENCH --corner
       fast_hot_low_supply`` for tx and settle on the design with the first
       start-up window
   * - F3
     - ``make signoff`` on the design described here: ``signoff run`` on
       ``signoff/core.toml``, ``signoff/crossing.toml`` and
       ``signoff/stiltstack.toml``, every row at its corners, ten
       fixed-seed mismatch samples of tx at tt, the model and every fault
   * - G1
     - ``signoff sim signoff/stiltstack.toml gfsk`` at the four corners on
       the design with the filtered reference and its first start-up window
   * - P1
     - ``make sweep-power``: tx at tt at each power code, no mismatch
   * - D1
     - ``make sweep-divider``: gfsk at tt at each divider code
   * - V1
     - ``make sweep-supply``: tx at tt at 1.71, 1.8 and 1.89 V
   * - T1
     - ``make sweep-temperature``: tx with tt devices and passives at 1.8 V,
       at −40, 0, 27 and 85 C
   * - MM1
     - ``make mismatch``: tx at tt, 100 fixed-seed mismatch samples
   * - X3, X4
     - ``make crossings`` on the design described here, and the crossing
       configuration's tx at slow_devices_low_passives (README, Crossings)
