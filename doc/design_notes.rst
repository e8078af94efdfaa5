Design notes
============

Failures met while the first cut was designed, each with its cause and fix.
Every figure here is from the schematic at tt unless a note says otherwise.
The early notes come from scratch decks of the stack in ngspice, with ideal
stand-ins for the loops and the tank capacitance, which are not kept. The later
ones come from ``signoff sim`` runs of the benches or from the runs S1 and X1
that the README names.

Second-harmonic current lost at the centre tap
-----------------------------------------------

With the tank of the plan (Ldiff 3 nH), a PA of 2 x 100 um nfet_01v8_lvt at
L 0.15 um and a 0.4 pF series divider, the PA carried a second-harmonic
current of only 0.42 times the stack current, against the 1.3 of the plan,
and the output was near -10 dBm. With the centre tap held by an ideal source
(a scratch run, not a bench) the same oscillator delivered 0.94 times the
stack current, so the loss was in the PA and not in the pair. The PA's input
impedance at 2f sat in series with Ctail and spread the pair's pulses, which
is the g2 > 2 wLO Ctail condition of the current-reuse paper (Section II.B)
failing. The fix raised the boost rather than the width: the series divider
capacitor went to 1.6 pF, so the PA gates see about 85 % of the tank swing,
and the PA length went to 0.25 um for output resistance. A wider PA was
worse, because its capacitance at the centre tap took the current instead.

Tank amplitude against headroom
-------------------------------

The class-C pulses narrow only when the gate swing is large against the
pair's overdrive, and the headroom between V(ct) = 0.6 V and V(tail) = 0.2 V
caps that swing. With Ldiff 3 nH the tank reached 0.45 V differential and the
second-harmonic ratio stayed near 0.5. The coil went to Ldiff 4.8 nH (Q 10 at
1.22 GHz), which gives about 0.67 V differential at tt. The cost is the
slow_cold corner, where the coil's resistance is lower and the pair's least
VDS falls to a few millivolts (see the design review table, R2).

Tail mirror out of its model bins
---------------------------------

A single 1225 um nfet_01v8 at L 0.5 um stopped ngspice with "could not find a
valid modelname", because the kit's bins end at a total width of 1000 um. The
tail is split into one segment for each power bit, each under that width.

Tail current 10 % low
---------------------

The mirror drain sits at 0.2 V while the reference diode sits at its VGS, so
the first tail gave 2.52 mA for a 2.8 mA design. The mirror ratio went from
160 to 176 for every segment.

Output network tuned by hand from the wrong side
------------------------------------------------

With Lpa 6 nH and Cm 0.65 pF the PA saw a real load of about 150 ohm and a
network efficiency of 0.45, because the PA's own output resistance and the
pad capacitance were left out of the hand design. An AC run of the network
with the biased PA in place gave the product of load resistance and network
efficiency for each pair of values; Lpa 10 nH and Cm 0.36 pF raise it from 68
to about 150 ohm, which is the choice used.

Collapse with a strong divider and a low tail
---------------------------------------------

In scratch runs with V(tail) held at 0.12 V, series divider capacitors of 1.0
to 1.5 pF made the tail node fall to a few millivolts and the output to
-20 dBm, a slow parasitic mode through the PA gates. At the plan's 0.2 V the
same 1.6 pF divider is stable at every corner run so far. vtref stays at
0.2 V.

Output power at fast_hot and efficiency: three attempts
-------------------------------------------------------

The first full run (stack 2.8 mA, Lpa 10 nH, Cm 0.36 pF) gave -3.34 dBm and
8.9 % at tt, -1.79 dBm and 13.2 % at slow_cold, and -6.09 dBm and 4.6 % at
fast_hot. At 85 C the tank coil and the PA coil lose 17 % of their parallel
resistance, so the tank amplitude fell to 0.55 V and the drain swing with it.
Each attempt below is a tx run at the three corners without mismatch samples
(signoff sim, schematic).

1. Top code raised to 3.5 mA, so that the tank at fast_hot reaches the
   headroom limit that slow_cold already meets: -2.04, -1.14 and -3.93 dBm,
   9.7, 12.4 and 6.1 %. The PA's peak VDS rose to 2.26 V at slow_cold.
2. PA coil 7.5 nH with Cm 0.46 pF, a lower load for a smaller drain swing and a
   better network efficiency: -1.77, -0.28 and -3.98 dBm, 10.3, 15.1 and
   6.0 %, and the peak VDS back to 1.99 V at tt.
3. Top code raised to 3.8 mA (7.07 mW at tt against the 7.5 mW limit) with
   Ctail at 1.5 pF per mA: -1.12, -0.08 and -3.22 dBm, 10.9, 14.4 and 6.5 %.

The output power now holds at every corner. The efficiency rows do not: the
PA's drain swing is capped near 0.85 V by the 2.0 V limit on its peak VDS, and
the second-harmonic current stays below the stack current, so the PA's drain
efficiency is near 26 % against the 35 % of the plan. The rows stay in the
pending list with these figures.

Gap at the top of the range at slow_cold
----------------------------------------

The bank and varactors were first centred with the divider at code 4. With the
tune bench moved to code 0, the code that tx uses, the range rose by about 2 %
and at slow_cold the step from bank code 0 to code 1 grew to 4.6 %, against
2.7 % elsewhere, which left a 7.8 MHz gap between the two codes. The tank
swung 1.5 V differential in that hold against 1.0 V in the next, so an
amplitude-dependent capacitance is the likely cause; it was not isolated
further. The fixed bank capacitors went from 22.2 to 23.0 um a side, which
lowers the range by about 2.5 %. The step is then regular and the least
overlap is 18.9 MHz at slow_cold.

Squegging with fast devices and high passives when cold
-------------------------------------------------------

The crossing run X1 (README, Crossings) put fast devices with high passives at
-40 C and 1.89 V. There the cold coils have about 30 % more parallel
resistance than at tt and the fast pair needs less gate drive, so at the high
bank codes the tank swings past the pair's headroom: in a scratch rerun at
bank code 2 the tank reached 1.2 V differential, the centre tap swung 0.4 V
peak to peak at 2f and the stack drew 4.4 mA. In the tx bench the same case
fell into squegging, with the oscillation dying and restarting every 700 ns,
and the output was -64.6 dBm. Nothing limits the amplitude except the pair
running into triode, which is the case that finding R2 of the design review
warned of. It is not mended in this cut. An amplitude control, or a tank sized
for the cold corners with the power made up elsewhere, is a change of the plan
and needs its own review, so the case is listed as an open item.

Second-harmonic share of the PA
-------------------------------

The first cut passed 0.75 of the stack current to the PA at 2f at tt, against
the 0.87 to 0.90 that 13 % of efficiency needs. Scratch runs of a tx deck held
at bank code 7 at tt, with the PA current read from the tank coil's two halves
and vctref forced to 0.7 V by a scratch source (not kept), separated the
levers:

.. list-table::
   :header-rows: 1

   * - change
     - I2f/IDC
     - pout
     - efficiency
   * - first cut, V(ct) 0.6 V
     - 0.747
     - −1.13 dBm
     - 10.9 %
   * - V(ct) 0.7 V
     - 0.779
     - −0.67 dBm
     - 11.9 %
   * - and Ctail halved
     - 0.781
     - −0.63 dBm
     - 12.0 %
   * - and divider 2.4 pF (Ctail as built)
     - 0.809
     - −0.37 dBm
     - 12.8 %
   * - and PA 2 × 200 um
     - 0.867
     - −0.20 dBm
     - 13.3 %
   * - PA 2 × 200 um, divider 2.0 pF
     - 0.851
     - −0.33 dBm
     - 12.9 %
   * - PA 2 × 250 um, divider 2.4 pF
     - 0.926
     - −0.24 dBm
     - 13.2 %

Ctail is not the limit: halving it left the share where it was. The boost is,
because a wider PA only helps once the divider drives its gates harder, which
is the opposite of what the first cut found with its 0.4 pF divider. A PA of
250 um carried more 2f current but no more power, because its drain
capacitance detunes the load. The cell first took 2 × 200 um with 2.0 pF for
the reason in the next note, and returned to 2.4 pF once the PA gates' bias
feed had been found to be the cause of the squegging when cold.

Oscillation lost after bank steps when cold
-------------------------------------------

With the PA at 2 × 200 um and a 2.4 pF divider, tune at slow_cold lost the
oscillation at bank code 0 with vtune high, and with the stack current 20 %
lower it also squegged at codes 0 to 2. At the top codes the tank's parallel
resistance is highest (the coil's Q grows with frequency and with cold), the
tank swings 1.2 V differential, and the pair sits in triode at the trough. Held
at code 0 with vtune at 0.3 V it settles into a state where vg rises to 1.2 V,
the pair stays in triode and the output falls to −11.6 dBm. The same tune run
(vctref forced to 0.665 V) passed with 2.0 pF and 200 um (2.066 to 2.587 GHz,
32.6 MHz of overlap), with 2.4 pF and 150 um, and with the first cut's 1.6 pF
and 150 um. Every variant shows the envelope collapsing for a few tens of
nanoseconds after the large bank steps (codes 4, 8 and 12) and recovering
within the hold. The divider went to 2.0 pF for a while. These are scratch
runs of the tune bench at slow_cold with vctref forced by a scratch source.

Partly PTAT tail reference: not kept
------------------------------------

The plan asked for the top-code current to fall 15 to 20 % at −40 C, so that
the cold tank and the PA swing stay in their windows. A bias cell was built
with a Widlar branch (64 units, res_high_po source resistor) summed with a
flat copy of iref in a PMOS diode and mirrored 6:4 into four nb units, with
vctref at 11/18 vdd less a Widlar drop and both OTAs cut to fit 0.10 mA of
overhead. The Widlar alone fell only 8 to 11 % from 27 to −40 C for any size
or resistor, because its devices sit in moderate inversion and res_high_po's
resistance rises with temperature, and the summed flat share dilutes that to
6 to 8 %. With the slower, smaller OTAs the tail sat 30 to 60 mV lower, and
the cell fell into limit cycles at fast_cold, at slow_cold at the lowest power
code, and in every tt mismatch sample of tx, where the first cut's bias held.
Raising vtref by 30 to 60 mV cured the limit cycles but cost the class-C
share: on the extracted core tx gave 2.8 to 5.9 % at tt. The cell keeps the
first cut's bias cell with vctref moved to 7/18 vdd. A fall of 15 to 20 %
needs a difference circuit or an amplitude loop, which is a change of
topology for its own review.

These runs are ``signoff sim`` runs of tx, settle and loops on the branch
that held that bias cell, on the schematic with wire-load estimates (the
cell's figures) and on the extracted core (the vtref runs).

Headroom loop underdamped in operation
--------------------------------------

The step test in settle (a 3 uA step into vg at 2050 ns, a 1 uA step into
vgpa at 2550 ns) showed V(ct) ringing near 22 MHz at tt and 27 MHz at
fast_cold, overshooting 19 to 61 % with the first cut's bias, where the AC
bench gives 54 to 59 degrees about the silent point. The running oscillator
raises the headroom loop's gain, because the PA's sources see the tank's 2f
current. The bias loop, stepped the same way, overshoots under 2 %. The
headroom rows stay in the pending list.

Class-C ratio read from two node voltages
-----------------------------------------

The first form of the class-C figure took g2/(2 wLO Ctail) as
the ratio of V(tail) to V(ct) at 2f, on the argument that one 2f current flows through
the PA's sources and Ctail. It read 0.82 at tt at the lowest power code. A
scratch run with zero-volt probes on the Ctail MIMs gave 1.34, because only
61 % of the PA's 2f current reaches Ctail; the rest charges the common-mode
capacitance of the tank nodes and the centre tap. The figure now divides the
PA's 2f current (from the coil halves) by V(ct) at 2f for g2, and takes Ctail
from an AC run of the tail node with the cell disabled.

Steps into nets that do not exist
---------------------------------

The first step test drove ``xcell.xc.vg``. vg and vgpa are nets of the outer
cell, so ngspice made a new floating node and nothing moved. The steps go
into ``xcell.vg`` and ``xcell.vgpa``.

Drawn core: shorts and enclosures
---------------------------------

Three faults of the first drawings, each found by Magic, KLayout or Netgen:
on the flipped right-column devices the body via landed on the gate connector
and shorted every gate to vss (the body strap now always goes on the channel
side); the script reloaded the previous run's core.mag and drew over it, which
shorted tp to everything (the build folder is emptied first); and vias lost
their enclosure at some ends (metal is grown 0.03 to 0.085 um around every
via, and same-net gaps under the spacing rule are filled). The first layout
also gave −41.6 dBm of feedthrough at tt because its tracks were not mirrored
(165 fF on ga against 196 fF on gb); with mirrored tracks both carry 169 fF
and feedthrough is −73 dBc.

Drawn core: what extraction costs
---------------------------------

The extracted core lowered the tank's frequency by about 8 % and the
efficiency at tt from 12.2 to 8.8 % (tx at tt, the first cut's bias cell).
The tank bench gives 3028 fF of differential capacitance at bank code 0
against 2432 fF on the schematic: bank plates 177 fF, tank to substrate
95 fF, pair gates 72 fF, varactor gates 61 fF, divider 38 fF and tail 35 fF,
found by removing groups of parasitics. The fixed bank capacitors went from
0.98 to 0.76 pF (19.4 um a side) to put the range back across the band.

The efficiency went mostly to the PA. Removing single groups of parasitics
from the extracted netlist showed that the 85 fF from pa_d to ct (the PA's
interleaved met1 strips, which face each other along every finger) cost two
points, and the 54 fF on each PA gate one more. With the drain and source met1
drawn on opposite halves of each finger the coupling fell to 45 fF and tt
rose to 10.0 %. The tank nodes' own 190 fF to substrate cost nothing.

Magic counts every MIM about 4.4 % high, because it sees met4 over met3
inside the capacitor: a bare 20 um kit cell extracts 35.8 fF more than its
model. That error is kept in the signed-off netlist, where it lowers the
frequency by about 1 %.

Squegging when cold: the PA gates' bias feed
--------------------------------------------

On the extracted core with V(ct) at 7/18 vdd, fast_cold transmitted nothing
(−37 to −75 dBm in tx) and tune died at bank code 8 at slow_cold. A held-code
run at fast_cold showed bursts of 9 mA and a 2 V tank every 80 to 100 ns, with
V(ct) pumped to 1.3 V and V(tail) to 0.6 V, and the stack current near zero in
between while vg climbed back. Disabling the bias cell's start-up boost changed
nothing. Shortening the divider's bias feeds from vgpa to the PA gates from
20 k to 6 k (res_high_po 18.5 um to 6 um) made fast_cold transmit (+0.3 dBm,
15.9 %) with tt unchanged, because the feed and the divider's 2 pF set a
self-bias time constant near 40 ns at the PA gates. Shortening the pair's own
gate feeds as well cost tt 0.1 point and was not kept.

At fast_cold and the lowest power code the cell then settled but broke into a
slowly growing 4.5 MHz envelope oscillation after about 500 ns. More
capacitance at the bias OTA's output did not help; 1.25 pF and then 2.5 pF at
the headroom OTA's output did (settle err 0.08 %, headroom ring 4 %), and the
silent-point margin of the headroom loop rose from 67 to 80 degrees at tt. With
these two changes the 2.4 pF divider came back: tt 12.7 % and fast_hot 8.5 %
in tx against 12.1 and 7.9 % with 2.0 pF.

These are ``signoff sim`` runs of tx and settle on the extracted core, with
the netlists edited in scratch copies before the schematics were changed.

Envelope still moving after the largest bank steps
--------------------------------------------------

The tune bench first held each code for 100 ns and only checked that the tank
swung more than 50 mV in the last 40 ns. At slow_cold the envelope collapsed
for 40 to 70 ns after the steps at codes 4, 8 and 12 (every bank bit
toggles, and the plates' bias steps by a full rail) and at codes 0 and 1 it
squegged, yet zero crossings were still counted. The holds are now 160 ns,
and the post rejects a window whose envelope moves more than 50 % between its
quarters: the squegging windows moved by 16 to 77 times, while a tank still
recovering from the largest step moved by 15 % at tt and 23 to 36 % at
slow_cold, 120 ns after the step. A first limit of 10 % failed those
recoveries too, although their frequencies agree with the settled ones. At
fast_cold the window at code 8 with vtune low moves 64 %, so the tuning rows
are not measured there and stay open.

A dead hold stopped the code search
-----------------------------------

With 100 ns search holds, tx at fast_cold stopped with "bank code 8 shows no
oscillation in its hold": the tank was still dead from the step into code 8.
The search now skips such a code and prints how many it skipped
(``search_skipped``), as a PLL's coarse tuning would pass over a code that
does not count; it fails only when no code oscillates. At fast_cold it then
chose code 5 at 2.443 GHz (+0.5 dBm, 16.6 %). The unsettled code itself is
reported by tune.

Loops not separated in operation
--------------------------------

The plan asks for the two loops' bandwidths to stand at least 3 apart with the
oscillator running. settle now reads each loop's unity-gain frequency from its
step (two poles fitted to the first peak, or one pole to the decay). On the
extracted core at tt the bias loop crossed at 4.0 and 2.4 MHz and the headroom
loop at 3.8 and 3.2 MHz (lowest and top power code), a separation of 1.07 and
1.35, and 1.64 at fast_cold and the lowest code. Three attempts, each a settle
run at tt on a scratch copy of the OTA netlists:

.. list-table::
   :header-rows: 1

   * - change
     - separation, lowest and top code
     - settle err at the top code
   * - headroom OTA output 10 pF (from 2.5 pF)
     - 4.49 and 1.03
     - 44.7 %
   * - bias OTA tail current 3 times, headroom output 3.75 pF
     - 2.13 and 1.17
     - 0.51 %
   * - bias OTA tail current 6 times
     - 1.46 and 1.02
     - 0.27 %

At the top code the two figures move together whatever is changed, because
each step moves both loops' sensed nodes through the tank (a step of V(ct)
shifts the pair's common mode and so V(tail)), so the steps show the coupled
modes rather than one loop each. A slower headroom loop also delays the start
at the top code past the settling row. None was kept. Both loops settle from
their steps with at most 5 % overshoot at tt, and the separation stays listed.

Class C and a ringing tail at the lowest power code
---------------------------------------------------

At the lowest power code g2/(2 wLO Ctail) read 0.98 at tt and 0.89 at
fast_cold, and after a vg step V(tail) rang on by 12 % of the step at
fast_cold. The always-on Ctail segment had been sized at 1.5 pF per mA for the
top code, so at the lowest code it outweighed the PA's g2, and it left a mode
near 31 MHz, seen on V(tail) and V(ct) after either step, weakly damped at
fast_cold. The always-on segment went from 40.5 to 34 um a side and the two
switched segments grew (23.85 and 33.75 um) to keep the top code's total. At
the lowest code the ratio is then 1.30 at tt and 1.17 at fast_cold, the ring
2.4 % at fast_cold, and tx at tt is unchanged (−0.74 dBm, 12.6 %). These are
settle runs at every corner at both end codes and tx runs at tt and fast_cold
on the extracted core.

Pair headroom and the PA's peak when cold
-----------------------------------------

The plan's review asks for the pair's least VDS to reach 50 mV at tt and 0 V
everywhere, and for the PA's peak VDS to stay under 2.0 V. Within the present
topology, tx runs (extracted core, no mismatch samples) gave:

.. list-table::
   :header-rows: 1

   * - change
     - pair least VDS, tt and fast_cold
     - PA peak, fast_cold
     - efficiency, tt and fast_hot
   * - as built
     - 0.039 and −0.005 V
     - 2.016 V
     - 12.66 and 8.47 %
   * - vtref 0.15 V
     - 0.048 V, fast_cold dead
     - —
     - 13.38 %, fast_cold −76.5 dBm
   * - vtref 0.18 V
     - 0.048 and −0.001 V
     - 2.004 V
     - 13.03 and 8.17 %
   * - vtref 0.17 V, Cm 15.75 um
     - 0.052 and −0.010 V
     - 2.007 V
     - 13.08 %
   * - Cm 15.75 um
     - 0.039 and −0.005 V
     - 1.983 V
     - 12.57 and 8.53 %

With vtref at 0.15 V the tail collapses at fast_cold. When cold, any extra
headroom is taken up by a larger tank, because the pair limits the amplitude
by entering triode (1.10 to 1.18 V differential against 2·(V(ct) − V(tail))),
so the least VDS stays between −1 and −15 mV whatever vtref is. Only a
top-code current that falls when cold can meet that target, and it is listed.
A larger match capacitor meets the PA's peak, but with the first Ctail it made
both loops ring more at fast_cold and the lowest code (headroom ring 6.2 %
against 5 %), so it was not kept then. With the smaller base Ctail segment
it rings no more (headroom ring 0.7 %, bias ring 2.9 % at fast_cold and the
lowest code) and the PA peaks at 1.983 V at fast_cold, so the match capacitor
is now 15.75 um a side.

Bank steps at fast_cold: three attempts
---------------------------------------

After the step into bank code 8 at fast_cold the tank dies for tens of
nanoseconds. Bits 0 to 2 turn off at once while bit 3's plates, held at vdd,
discharge through 22 k in about 50 ns, so for about 10 ns the bank sits near
code 0: the amplitude rises from 1.19 to 1.70 V, the bias loop pulls vg from
0.76 to 0.49 V, and while bit 3's switch crawls through its lossy partly-on
range V(tail) falls to 3 mV and the tank stops. vg then climbs at about
7 mV/ns and the tank restarts some 80 ns after the step.

.. list-table::
   :header-rows: 1

   * - attempt
     - tune at fast_cold
     - settle at fast_cold, lowest code
   * - an nfet (W 1 um) pulling each switched plate to vss while its bit is
       high, first Ctail
     - code 8 moves 1 % (64 % before), code 0 with vtune low 53 %
     - headroom ring 11.8 %, bias ring 28 %
   * - the same with 2.45 pF at the bias OTA's output
     - top-code rows met (2.091 to 2.656 GHz, 44.8 MHz overlap), code 1 at the
       lowest power code moves 54 %
     - not run
   * - the pull-downs with the smaller base Ctail segment
     - code 8 settled, code 0 with vtune low moves 79 %
     - bias ring 22 %

The pull-downs cure the step, but they short the 22 k that damped the plates'
common mode in series with each bit that is on, and the loops ring more. What
remains at the top bank codes at fast_cold is a separate limit cycle: the
envelope swings by ±25 % with a period near 40 ns, V(tail), V(ct) and vg
moving together, and it can end in a collapse within a hold. Damping the
common mode at ct, or a new compensation of the bias loop, is the next step;
either must be checked against tx, because ct carries the PA's 2f current.
None of the attempts was kept. They are tune, settle and tx runs of
``signoff sim`` on the extracted core, with the drawn pull-downs passing DRC
and LVS in ``signoff run signoff/core.toml``.

GFSK deviation read before the carrier had settled
--------------------------------------------------

The first gfsk bench held vmod at 1.05 V until 600 ns and read the reference
frequency over the last 150 ns of that hold. It gave −1308 kHz for +0.2 V and
+1023 kHz for −0.2 V at tt, both far from the varactor's size and of
unequal magnitude, because the carrier was still drifting down by about
1 MHz a microsecond while the loops settled. The bench now holds vmod for
1.2 us first, returns to 1.05 V at the end, and prints the drift between the
two reference holds (1 kHz at tt); the deviation is then ±141 kHz at tt.
These are gfsk runs at tt on the extracted core.

Phase noise
-----------

The model's first estimate is −90.3 dBc/Hz at 2.5 MHz from the 2.44 GHz
carrier at tt (run M1), against −120. Its shares show why: low-frequency
noise of the stack current gives −90.3 dBc/Hz, because the nb reference
diode (3.5 um × 0.5 um at 10 uA, mostly flicker at 1.25 MHz) is copied 396:1
into the tail and the tank moves by about −17.6 MHz per mA of stack current
(measured in the model by a 50 uA step). Next come the bias loop (the vtref
string and ota_bias moving V(tail), −114.4), the tail mirror's white noise
near 2f (−120.5), the pair (−123.4) and the coil (−130.8).

A filtered nb line was described in the plan's terms and reviewed (design
review, F1 to F4), and three variants were tried in scratch copies of the
bias cell's netlist with the model's settling run lengthened to 3 us. The
filtered reference settles so slowly that the injections no longer spread
over the cycle and the ISF's linearity check fails, so these figures were
read with those two checks turned off in the scratch copies, and they are
rougher than run M1's:

.. list-table::
   :header-rows: 1

   * - variant
     - estimate at tt
     - stack-current share
     - largest remaining share
   * - 20 kohm and 20 pF on nb, shorted by a switch during start-up
     - −102.5 dBc/Hz
     - −106.1
     - bias loop −105.1
   * - the same with 20 pF at vtref
     - −99.6 dBc/Hz
     - −106.2
     - bias loop −100.7
   * - 200 kohm and 20 pF on nb
     - −114.7 dBc/Hz
     - −132.9
     - tail near 2f −117.6, bias loop −120.7, pair −122.3

These figures were made with the estimate at half the offset (see
"Phase-noise estimate at half the offset"). The third variant had not
reached its full current when the model measured it (its charge swing was 2.1 pC against 3.2 pC), so its figure is optimistic.
With the stack current's own noise filtered away, the tail mirror's white
noise near 2f, the bias loop and the pair each come within a few dB of
−120 dBc/Hz, and their sum stays near −115 dBc/Hz. The review also found that
such a filter would miss the 500 ns start-up (F2). Meeting the row needs
longer mirror units in the drawn core, a quieter ota_bias and a start-up
scheme for a filter near 30 kHz. No variant was kept, and the row is listed
with the estimate of run M1.

Phase-noise estimate at half the offset
---------------------------------------

The PA takes the tank's second harmonic, so the output's phase is twice the
tank's at the same offset, and the output's density at 2.5 MHz is the
tank's density at 2.5 MHz plus 20·log10(2). The model of run M1 instead
evaluated the tank at 1.25 MHz and added 6 dB. Every 1/f² term came out
6 dB high, and every term fed by flicker noise up to 3 dB more, because its
density was also read at 1.25 MHz. The same run took the pushing by the
stack current from a 50 uA step 1 us after enable, while the loops were still
settling (−17.6 MHz/mA at the tank), and used it at every offset. A small
modulation of the tail current at 2.5 MHz moves the tank by 11.5 MHz/mA with
21.7° of lag, against −14.4 MHz/mA for the same step taken once the cell has
settled (run M2). The bias-loop share of M1 also carried ota_headroom and the
upper string through V(tail), where they barely show, so the headroom loop
had no share of its own.

The model now reads every density at the output's offset, takes each
low-frequency source's transfer from a modulation at 2.5 MHz into the port
that the source drives (the tail node, vtref, vctref, vtune, vmod and one
varactor gate of each kind), and names each share. The estimate of the same
circuit went from −90.3 dBc/Hz (run M1) to −100.9 dBc/Hz (run M2). Of the
11.2 dB that the nb reference's share moved, about 8 dB come from the offset
and about 3.7 dB from the pushing. The stages of the estimate were split
(running tank, ISF, densities, transfers, sum) in the same change, so the
split alone was not run against the figure of M1. The phase-noise row stays
open, and the shares are in the datasheet.

Model runs outside signoff
--------------------------

The first scratch runs of the corrected model called it directly, with
signoff's header and netlist but not its ngspice start-up file, which sets
``ngbehavior=hsa`` for the kit. Without it the pair's transconductance at the
operating point came out 10 % higher (32.7 against 29.3 mS), the tank ran at
1.2013 GHz instead of 1.2067 GHz, and the estimate read −99.0 instead of
−100.9 dBc/Hz. Every figure quoted here comes from ``signoff sim``, which
supplies the file. Scratch runs that call ngspice themselves copy it into
their run folder.

Pushing by the stack current
----------------------------

Scratch copies of the extracted netlist held one capacitance at a time
linear, each replaced by a fixed capacitor of its weighted value in
operation and trimmed so that the tank stays within 0.5 % of its frequency,
and the static pushing was measured again with the model's 50 uA step (power
code 3, divider code 0, bank code 9, tt). The share is the part of the
baseline pushing that a variant removes. It is a first-order figure, because
each change also moves the amplitude and the bias a little.

.. list-table::
   :header-rows: 1

   * - held linear
     - pushing at the tank, without the start-up file
     - share
     - with signoff's start-up file
     - share
   * - nothing
     - −16.2 MHz/mA
     - 0
     - −14.4 MHz/mA
     - 0
   * - varactors (fixed C from each gate to its control)
     - −15.7
     - 3.5 %
     - −13.8
     - 4.0 %
   * - pair, junctions and intrinsic charge (a copy of the lvt model
       with its charge replaced by fixed capacitors)
     - −14.3
     - 11.9 %
     - −12.4
     - 13.6 %
   * - PA gates, driven through ideal buffers and loaded by fixed C
     - −15.1
     - 7.3 %
     - −13.1
     - 9.2 %
   * - bank switches (junctions fixed, plate bias ideal)
     - −16.4
     - −0.8 %, under the numerical floor of about 1 %
     - not run
     - —
   * - all of the above
     - −12.6
     - 22.7 %
     - −10.5
     - 27.1 %
   * - PA gates tied to vgpa, so the PA is not boosted
     - −10.8
     - 33.8 %
     - −8.8
     - 38.6 %
   * - all of the above with the PA gates tied to vgpa
     - −8.9
     - 45.1 %
     - −6.8
     - 52.4 %

The capacitances carry about a quarter of the pushing, and the pair's
intrinsic charge half of that. The largest single part is not a capacitance: taking the
PA's tank-phase gate drive away removes about a quarter to 30 % more, through
the way the boosted PA switches the stack current at the centre tap. What
remains (about half) could not be split by these runs. The candidates are the
pair's conduction (its harmonic currents and the triode phase that joins the
tank to the tail node) and the Groszkowski shift. Across the 50 uA step
every probed device's weighted capacitance moved by under 1.2 fF against the
10 fF a node that the shift needs. The work that lowers the pushing should
therefore look at the pair's conduction angle and the PA's boost before the
varactors and the bank. The second column comes from runs that did not load
signoff's ngspice start-up file (see "Model runs outside signoff"), the
fourth from the same netlists with it, where each variant's frequency stays
within 0.5 % of the baseline's although its fixed values were trimmed
without the file.

Model: network loss read with the PA conducting
-----------------------------------------------

The model's first AC run of the match drove pa_d with the cell enabled, so
the PA sat at its silent operating point with the full stack current, and its
output conductance loaded the drain. The run gave a drain resistance of
187 ohm and a network efficiency of 0.44, and the model's output power came
out 3.1 dB under the transistors' (−3.87 against −0.74 dBm at tt). In
operation the PA conducts in pulses, and the transient's 2f current already
carries its output conductance. The AC run now holds the cell disabled, so
only the PA's output capacitance loads the drain: 230 ohm, 0.67, and 0.27 dB
of error (run M1).

Model: phase shifts read too early
----------------------------------

The first ISF read each injection's phase shift 16 ns after it, while the
disturbed amplitude was still moving the phase through the bias loop and the
varactors' amplitude dependence, and half the charge gave 0.29 of the shift
instead of 0.5. The shift is now read 40 to 55 ns after each injection, where
the ratio is 0.49 to 0.51. Three more faults of the method were found the same
way and fixed: wrdata kept only 7 digits, about 1 ps at 2 us, so the run writes
raw files; a single-ended injection gave a lopsided ISF and a false
common-mode term, so the charge goes into tp and out of tn; and the tank's
ISF alone predicted a fifth of the pushing that a 50 uA step shows, so the
stack current's sources use the measured pushing. These are model runs at tt
on the extracted core.

Redrawn schematics: global supply nets
--------------------------------------

The first redrawn tail schematic used xschem's stock ground symbol, which
marks its net global, and the netlist gained a ``.GLOBAL vss`` line that the
device comparison did not show. Each such symbol now has ``global=false``, or
the supplies are wired rails, and every redrawn netlist matches the previous
one line for line apart from its comment.

Filtered reference: start-up window
-----------------------------------

The filtered reference needs nf exact when the start-up window opens, and
its first cuts missed that in several ways, each found with settle at tt or
at a corner in scratch runs of those cuts (schematic bias cell on the
extracted core), which are not kept as named runs.

- An nmos reference switch passed only 2 uA once ``shift`` sat near 1.4 V.
  The reference now enters through a pmos gated by enb.
- A cascode gated by nb held the diode at 83 mV of drain voltage and raised
  the stack current by 40 %. The diode's drain is now lifted by a matched
  level shift, one lvt unit at iref against a follower of three units at
  three times the current, so it sits at nb in both modes.
- In operation the follower still fed about 30 uA into the diode. Its
  supply is now switched off with the window.
- The follower lost its supply before the filter switch opened, which
  pulled nf down by 1 mV. The drain switch and the follower now let go
  about 20 ns after the filter switch, through an RC and two inverters.
- The tail node swings to 0.6 V at about 250 ns, and through the mirror's
  gate charge that left nf 1 mV off at tt, code 3. The window now opens at
  302 to 455 ns, the filter capacitor is 43 pF and the bypass about 50 ohm.
- A timer run from a tail unit's current spread from 180 to 515 ns over the
  corners and the reference. The timer is now an RC charged from vdd.
- With the wider bypass the window's loop rang with 38° of margin. 30 kohm
  with 0.8 pF at ``shift`` brings it to 64° or more.

Filtered reference: the OTA bias copy
-------------------------------------

With the filter in place the model still gave the reference −121.4 dBc/Hz,
set by the diode's own term. The copy that feeds the OTAs' bias (M3, ib1)
took its gate from nb, so the diode's noise reached vg through ota_bias
without the filter. M3 now takes its gate from nf, and the reference share
fell to −141.5 dBc/Hz (run M3).

Longer mirror units and the window's loop
-----------------------------------------

The mirror's own share is 69 % flicker and 31 % thermal at 2.5 MHz, so a
unit of W 3.5 um and L 1.5 um, which lowers gm per current and triples the
gate area, does more than four times the area at the same W/L (a scratch
study of one unit gave 4.6 against 2.35 dB). With the filter merged, the
window's loop, which had been set for about 3.6 pF of mirror gates, met
about 12.4 pF and no longer settled: at enable the diode was off, iref drove
``shift`` toward vdd, the follower took nb to 0.80 V, and the 30 uA sink
brought it back at 0.5 V/us, ringing with a period near 400 ns. nf was left
3 to 33 mV off when the window opened (settle at the four corners, run L1),
and at fast_hot the stack current fell so far that tx gave 5.3 %. The
diode is now tied to nb while the kick runs, so that ``shift`` cannot wind
up, and the follower and its sink run ten units at 100 uA. Two more faults
of the loop were found the same way: a slow window edge let nf part from nb
over 150 ns at slow_cold while the tail still moved (two more inverters, a
2 pF timer and switches twice as wide), and the follower's supply switch
leaked 50 nA at fast_hot into the diode once the window had opened, which
moved nb's final value by 0.64 mV (the switch is now 1 um long). With
those changes settle met both new rows at the four corners (nf within
0.79 mV, the window open by 479 ns) and tx kept 12.57 % at tt and 8.60 % at
fast_hot, but the model's ISF stopped on a tank whose phase drifted 1.56
rad across the injections (run L2), so neither phase noise nor the model's
agreement could be read. The cause was not found in the time given to it;
the mirror is kept at L 0.5 um, and the longer units stay listed. The
window's changes (ten units, the clamp, the sharper edge and the long supply
switch) came back later on their own, with the L 0.5 um mirror (see "Window
still ringing at hot, low supply").

Slowed headroom OTA
-------------------

ota_headroom was slowed to about 0.5 MHz in operation (5 uA tail, 10 pF at
its output) with a separate 80 uA pair switched in while the window is
closed, in scratch runs at the four corners (schematic OTAs on the
extracted core). Settle and the loops met their rows at every corner, but after each
bank step ct recovered with a time constant of 300 to 400 ns, so tx's search,
which reads each code about 70 ns after the step, chose code 7 in place of
8 at tt and efficiency fell to 11.93 %; the model's ISF failed because the
tank's frequency still drifted after 1 us. The design was not kept. The
first version of it, with the boost tail on the small loads, slewed vgpa at
2.5 V/us because the loads fell into triode, and the tank started at 480 ns.
A second attempt kept ota_headroom's gm and put 10 pF at its output, near
1 MHz in operation with no boost (run H1). The centre tap then lagged the
start so far that settle read 48 % at the lowest and 81 % at the top power
code at slow_cold, and tx's search skipped a code at tt and gave 9.3 %. It
was not kept.

Bias OTA variants
-----------------

In scratch runs (schematic OTAs on the extracted core), a W 200 um, L 0.5 um
input pair with W 10 um, L 4 um loads rang at 25 MHz
at fast_cold, code 0 (36 % after the vg step), and a W 320 um, L 1 um pair
took the loop's margin down to 39°. Loads of W 3 um, L 2 um with 1 pF at
the output and a 60 uA tail met the loop rows and took the bias loop's
share from −117.3 to −119.6 dBc/Hz (run M4, −112.3 in all), but tx at tt
gave 12.47 %, under the 12.5 % that the efficiency margin needs, so
ota_bias is unchanged.

Settle: a window past the record
--------------------------------

At slow_cold, code 3, with a carrier of 2.32132 GHz the last smoothing
window of the ct step ended one rounding step past the record's last point,
and the post script stopped. A window may now overrun the record by a
billionth of its width.

Early-window fault without figures
----------------------------------

The planted fault for a window that opens at enable was first the timer
resistor a hundred times too short, then ten times. Either opened the
window before nb had risen, so nf stayed far below it and the tank did not
run by the end of settle at some corners (slow_cold, lowest code, in run
S7). settle's post then stopped on the missing carrier, and signoff counted
``filter_settled`` as not measured, which does not catch a fault. The fault
is now the timer capacitor at a quarter of its area: the window opens 78 to
123 ns after enable, nf is 16 to 49 mV off and the tank runs at every corner
(``signoff sim`` runs of the patched copy, extracted core), and run S8
caught it.

Ring and dead tank when cold: the mirror's gate
-----------------------------------------------

Before the filtered reference, fast_cold showed two failures: at bank code 0
with vtune low the tank rang with a 40 ns period and grew into collapses in
tune, and with the bench's reference 20 % low the tank at power code 3 was
dead at the end of settle (runs I1 and I2). Probe runs of settle with the
bank held name the loop:

- Run P1, the cell as it stood before the filtered reference, code 0 and
  vtune at 0.3 V: at power code 3 the tank collapses and restarts every 100
  to 150 ns, V(tail) swings from 3 mV to 0.6 V, and nb swings from 0.69 to
  0.80 V with it. At power code 0 it settles.
- Run P2, the same with nb held at its settled 0.731 V by a probe source:
  the tank settles (0.09 % ripple).
- Run P4, the same cell with the reference 20 % low at bank code 8: it
  settles to 0.9 V and from 600 ns breaks into the same relaxation, with nb
  moving from 0.68 to 0.79 V.
- Run P3, the landed cell at code 0 and vtune low: the envelope is within
  0.5 % from 400 ns at both end power codes.

All four are ``signoff sim`` runs of settle on the extracted core at
fast_cold, in scratch copies with probe nodes saved (P1, P2 and P4 at the
last commit before the filtered reference, P2 with the probe source added
to that copy's bias netlist).

The tail mirror's gates hung on nb, which only the diode's 1/gm holds (about
4 kohm at 10 uA, more at 8 uA). The tail's swing reached nb through the
mirror's drain-gate capacitance, so the stack current followed V(tail): an
envelope loop near 25 MHz, between the two regulating loops. The PA gates'
bias feed is a second pole in the same loop, which is why halving it also
removed the ring. The filtered gate nf (600 kohm and 43 pF) is stiff at these
frequencies, and with it both failures are gone: run I3 settles within
0.7 % at the reference ±20 % at every corner and both end codes. The fault
``mirror_on_unfiltered_gate`` wires the mirror back to nb; in a probe run at
fast_cold with the reference 20 % low it squegs again (nb 0.68 to 0.78 V)
and settle reads 30 % at code 0 and 34 % at code 3.

Bank steps that switch several units
------------------------------------

With the longer tune bench (1 us of start-up, 250 ns holds), every corner
meets the tuning rows, but the tank stops after the steps into codes 2, 4, 8
and 12 and restarts with 31 to 54 % overshoot at every corner and both end
power codes (run S11; 60 to 80 ns dead at fast_cold in run B2). At fast_cold
every step that switches one unit (into the odd codes) keeps at least 89 %
of the swing with at most 7 % overshoot, and so does every vtune step (run
B1). The swing is within 2.6 % of its settled value 150 ns after every step
at every corner (run S11), so ``step_recovery`` is met. Probes of the
step from 7 to 8 on the extracted core (run B2) show the sequence: the plates
of bits 0 to 2 rise within 5 to 17 ns and lift the tank's common mode, so ct
reaches 1.1 V and the headroom loop pulls vgpa down; bit 3's plates fall
through their 21 kohm resistors in about 50 ns, and while its switch passes
through an on-resistance near 1/(w C) the swing collapses within 3 ns. The
class-C PA's gates then sit below threshold without RF drive, the stack
current falls to 0.3 mA (V(tail) 3 mV) and the tank stays dead until both
loops have re-biased it.

.. list-table::
   :header-rows: 1

   * - attempt on the step from 7 to 8 at fast_cold, top power code
     - least swing
     - overshoot
   * - as drawn (run B2)
     - 0 %
     - 36 %
   * - PA gate feeds halved to 3 um
     - 0 %
     - 34 %
   * - plate resistors of 7 um, or scaled from 84 um (bit 0) to 10.5 um
       (bit 3) for one time constant
     - 0 %
     - 35 to 36 %
   * - nfet pull-downs on every plate, W 0.5 to 4 um or 1 to 8 um, with and
       without the shorter feeds or plates (run B3, schematic)
     - 1 to 3 %
     - 4 to 6 %
   * - switch gates held off by an RC and a NAND until the plates have
       fallen (run B3, schematic)
     - 0 %
     - 44 %

The pull-downs drop the plates within a nanosecond and kick ct to 0 V, and a
switch that closes on swinging plates dumps the tank, so no drive of a
binary bit keeps it alive. A thermometer-coded bank, fifteen identical units
on fifteen pins so that every step of the code moves one unit, keeps at
least 92 % of the swing with at most 7 % overshoot on every bank step at
fast_cold, top power code, in a schematic run (run B4; with 63 um plate
resistors a unit passes its lossy range three times slower and the tank died
again). The vtune steps at codes 0 to 3 died in that run with either bank,
because without the extraction's capacitance the carrier sits near 2.9 GHz
there; the extracted binary core keeps at least 88 % on every vtune step. Its
first drawing, one unit a row in the core's channel layout (649 x 925 um),
put 2366 capacitors into the extraction against 509, lowered the carrier by
about 3 % (tx chose code 5 at tt), cost efficiency (12.18 % at tt and 8.24 %
at fast_hot, under the 0.5-point margins) and made each run about three
times slower (run B5). It did not land. It needs the units drawn compactly,
with their plates and bias local to each unit, which belongs with the
floorplan of the core; the pin change from four binary pins to fifteen was
reviewed (T1 to T9 in the design review). The recovery rows stay listed.

Runs B1 to B5 are ``signoff sim`` runs in scratch copies of the project:
B1 is tune at fast_cold, B2 a one-step probe deck (1 us at code 7 and vtune
high, then code 8 and vtune low) on the extracted core with the netlists
edited for each attempt, B3 the same deck on the schematic core, B4 tune on
the schematic core with the thermometer-coded bank, and B5 tx at tt and
fast_hot, settle at slow_cold and tune at fast_cold on its drawn cut.

wrdata kept six digits
----------------------

The longer tune run stopped in its post with "time does not increase" at
1.25995 us. ``option numdgt=8`` does not reach wrdata, which kept six
significant digits, so every time above 1 us was rounded to 10 ps. With
``set numdgt=8`` the same run still failed at the same edge, because at the
breakpoint of a 100 ps edge ngspice takes steps far below a femtosecond. Every deck
and the model's decks now ``set numdgt=15``, which resolves those steps. The
shorter records of tx and settle had been rounded the same way without a
visible failure.

Tune's time step
----------------

tune at 10, 20, 25 and 30 ps of largest step, fast_cold, lowest power code
(runs B1 and B6): fmax 2.74670, 2.74158, 2.7377 and 2.7331 GHz, least
overlap 47.03, 46.89, 46.78 and 46.66 MHz, worst step overshoot 50.0, 49.6,
49.4 and 49.2 %, latest step error 0.7, 0.8, 0.7 and 0.8 %. At slow_cold,
top power code, 20, 25 and 30 ps give fmax 2.5975, 2.5940 and 2.5897 GHz and
overlap 36.01, 35.92 and 35.90 MHz. A longer step reads the carrier low, by
0.5 % at 30 ps against 10 ps, while the overlap moves by 0.4 MHz and the
step figures by under a point. The tuning rows keep at least 3.6 % of margin
to their limits and the step rows miss by tens of percent, so no verdict
moves, and tune runs at 30 ps. settle at 30 ps was tried as well (run B6):
the settling error moved by under 0.3 points, so the runs without loop
steps, which serve only the reference rows, take 30 ps, but the loop-step
figures moved by up to three points (the bias loop's ring at slow_cold,
code 3, from 0.9 to 4.0 %, against 5 %), so the runs with the steps keep
25 ps. Nor was
tx's code search at 40 ps: at fast_cold it chose code 4 at 2.475 GHz in
place of code 5 at 2.443 GHz. Run B6 is these ``signoff sim`` runs of tune
at slow_cold and fast_cold, settle at the four corners and tx at the four
corners, each in a scratch copy with only the step changed.

Settle's post on a dead tank
----------------------------

In a probe run of the fault ``mirror_on_unfiltered_gate`` at fast_cold with
the reference 20 % low, the tank squegged through settle's settled window
and the post stopped on the class-C ratio (no tone at the centre tap), so
the run gave no figures and signoff would have counted the row as not
measured. settle's post now prints the settling error first and stops with
its figures read: a carrier gone at the end reads a 100 % error, and a
collapsed centre tap ends the post after the settling figures. The rows on
what it could not read are then reported as not measured.

CI over its CPU budget
----------------------

With the reference rows and tune at 20 ps, run S10 printed 181 CPU-minutes
against 180. The model's running tank at 20 ps cut its run from 561 to
295 s, but the ISF injections then missed the tank's phase and the estimate
stopped on its linearity check (run M5, a ``signoff sim`` run of the model
at tt in a scratch copy), so the model keeps 10 ps. tune at 30 ps and the
reference rows' short runs at 30 ps brought CI to 156 CPU-minutes in run
S11 (README, "CPU time"). With the crossing's configuration added, run S14
printed 181 CPU-minutes. The fault ``window_opens_at_enable`` had rerun
eight settle runs of 3050 ns at the four corners, about 1400 s of run time,
and now reruns the crossing's two runs of 2050 ns, where it is caught as
well (nf 197 mV off nb).

Window still ringing at hot, low supply
---------------------------------------

At the crossing fast_hot_low_supply (ff, 1.71 V, 85 C, low passives), with
0.5 pF on iref and the carrier trimmed to 2.4395 GHz, tx gave 7.75 % against
the 8 % of every corner, and nf stood 2.06 and 3.10 mV under nb 500 ns after
enable at codes 0 and 3 (run C1). The cell grounds iref while en is low, so
the reference first recharges the pin. Meanwhile the diode's drain and
``shift`` wound up, the follower took nb 17 mV past its final value by
140 ns, and the loop of three units at 30 uA was still ringing when the
window opened at 313 ns. The window's edge came from one inverter on the
timer's slow ramp and took some 100 ns, so nf kept a value from the ring.
The filter then held the error for tens of microseconds with the stack
current about 3 % low. With an ideal source the same crossing read 1.28 mV,
already over the row.

Every run in this note simulates the extracted core with the OTAs and the
bias cell as schematics. Three attempts, each a ``signoff sim`` run of
settle, tx or a probe deck of settle's first microsecond at that crossing
in a scratch copy whose bias netlist was edited by hand:

- Run W1, two more inverters after the timer, so that win falls in a few
  nanoseconds: nf within 0.30 mV with an ideal source, but 1.2 mV with
  0.5 pF on iref, where tx gave 8.11 % at 2.443 GHz with the first trim
  (see "tx's vtune trim").
- Run W2, W1 with the diode tied to nb while the kick runs (M47, gated by
  kc), so that ``shift`` cannot wind up: 0.37 mV with 0.5 pF, but nb still
  moved by about 1 mV in 10 ns when the window opened, so the figure
  depended on where the ring stood.
- Run W3, W2 with the follower and its sink at ten units (100 uA) and the
  follower's supply switch 1 um long. nb is within 0.4 mV of its final value
  by 200 ns, as the tank starts, with or without the pin's capacitance.
  The short switch had leaked enough at 85 C, through the follower, to lift
  nb's final value by 0.3 mV once the window had opened.

W3 landed. At the crossing nf is within 0.34 mV and tx gives 8.15 % at
2.4402 GHz (run F3), and at the four corners nf is within 0.36 mV, and within
0.46 mV with the reference 20 % low or high. The window now opens 299 to
435 ns after enable, earlier than before at slow_cold (421 against 455 ns),
because win no longer lags the timer. The efficiency at fast_hot fell from
8.55 to 8.51 %, most of it the supply switch's leakage that no longer raises
nb.

tx's vtune trim
---------------

The first trim for the crossing's row (tx on the extracted core) read the
carrier at mid vtune and 0.25 V either side, 100 ns each at 20 ps, and
interpolated between the two readings that bracket 2.44 GHz. The transmit run then landed 3 MHz high. A
20 ps step reads the carrier about 3 MHz lower than the transmit run's
10 ps, and after each vtune step the varactor gates settle through their
7 kohm bias resistors for some 30 ns, so holds read 40 ns after a step are
off. At 10 ps and 100 ns holds with a quadratic through three readings, the
carrier landed 3.6 MHz low, because the varactor's curve bends more than a
quadratic over 0.5 V. The trim now reads five levels 0.125 V apart, 200 ns
each at 10 ps, and fits the quadratic through the reading nearest 2.44 GHz
and its neighbours: 2.4395 and 2.4402 GHz in run C1 and run F3.
