Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. The table keeps each finding with its failing
case, the fix and the run that covers it. Figures in this first table are
from the first cut's full sign-off run on the schematic (its run S1, 2026-12-21).

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - R1
     - blocker
     - Both loops drive source followers. With the sensed node on the
       non-inverting input, tail and ct start below their references at
       enable and the stack never conducts.
     - The tail and ct are sensed on the inverting inputs of ota_bias and
       ota_headroom.
     - loops (pm_bias, pm_headroom) at every corner; tx and settle start from
       enable; the planted fault ``bias_loop_polarity`` swaps the bias OTA's
       inputs and must fail pm_bias.
   * - R2
     - blocker
     - A tank of 4 to 6 nH swings past the pair's headroom at the top code,
       most at slow_cold, and the pair triodes.
     - Not applied as planned. With Ldiff 3 nH the second-harmonic current
       reaching the PA was under half the stack current (see the design
       notes), so the coil is 4.8 nH and the amplitude is held by headroom.
       The pair still triodes at slow_cold (least VDS below 0), a listed miss.
     - tx prints ``tank_amp_v`` and ``pair_vds_min_v`` at every corner.
   * - R3
     - major
     - A small tank loses 17 % of Rp at 85 C, so the lowest code may not
       start there.
     - The lowest code's mirror ratio is 242 to the 10 uA reference (about
       2.2 mA by design), above the plan's 1.6 mA.
     - settle at pcode 0 at every corner, from enable and a 1 fC kick.
   * - R4
     - major
     - A load of 200 to 270 ohm gives a drain swing that takes the PA's peak
       VDS past 2.0 V at fast_hot.
     - PA coil 7.5 nH and Cm 0.46 pF for a load near 300 ohm. The peak VDS
       meets 2.0 V at fast_hot but not at slow_cold, a listed miss.
     - tx prints ``pa_vds_max_v`` at every corner.
   * - R5
     - major
     - With nfet_01v8 PA devices vgpa must exceed what ota_headroom can give
       at slow_cold, and ct sags.
     - PA devices are nfet_01v8_lvt, and ota_headroom has a native input pair
       and an lvt mirror load, so that its output can rise above 1.45 V at
       1.71 V. In run S1 ct sits at 0.546 V at slow_cold, 24 mV under
       vctref (vdd/3); vgpa itself is not saved by tx.
     - tx prints ``ct_v`` at every corner; pout at slow_cold.
   * - R6
     - major
     - One Ctail sized for the lowest code carries all the 2f current at the
       top code, and the tail ripple triodes the mirror.
     - Ctail is 1.5 pF per mA, switched with pwr0 and pwr1.
     - tx prints ``tail_min_v`` at every corner.
   * - R7
     - blocker
     - A varactor gate at the tank's 0.6 V inverts only near the top of the
       vtune range, so codes leave gaps.
     - Varactor gates are coupled through MIM and biased at 0 V through
       res_high_po, with source and drain on the control.
     - tune_low, tune_high and tune_overlap at every corner.
   * - R8
     - major
     - The frequency plan's ratio and corner spreads did not add up, and a
       mixed tank misses the band at the corners.
     - The range is set from a capacitance budget by type, with overlap
       between adjacent codes at every corner.
     - tune rows at every corner.
   * - R9
     - major
     - tx at a fixed code puts the carrier outside the band at the corners.
     - tx first steps every bank code at mid vtune and keeps the code nearest
       2.44 GHz, in the same ngspice run.
     - tx prints ``fout_ghz`` and ``bank_code`` at every corner.
   * - R10
     - major
     - Sixteen start-ups per corner in tune take CI past its time limit.
     - tune starts the oscillator once a corner and steps the codes.
     - the recorded bench times and CI wall time in the README.

Review of the first cut
-----------------------

The first cut was read as built, with its netlists, benches, waveforms and
sign-off run, and the plan's operating point was revised. The revision went
to one reviewer who had only the specification and the plan. Runs named in the
last column are those of the README, on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - R11
     - blocker
     - V(ct) 0.6 V and V(tail) 0.2 V leave the VCO 0.4 V of headroom for a
       0.93 V tank. The pair triodes at its current peak, I2f/IDC is 0.73 and
       efficiency misses at tt and fast_hot.
     - vctref is 7/18 vdd (0.70 V at tt) from an 18-unit string. vtref stays
       at vdd/9, because a lower tail takes the mirror out of saturation
       (review P1 below). The pair's least VDS is 0.039 V at tt and slightly
       negative when cold; three attempts on vtref and the match are in the
       design notes, and the target is listed as open.
     - tx prints ``pair_vds_min_v``, ``i2f_ratio`` and ``eff_pct`` at every
       corner.
   * - R12
     - blocker
     - At ff, 1.89 V, −40 C with high passives the cell squegs.
     - The crossing is the corner fast_cold of ``signoff/stiltstack.toml``.
       The cause was the PA gates' bias feed (see R21).
     - every row at fast_cold.
   * - R13, R19
     - major
     - Supply power reaches 7.59 mW over a mismatch draw, with one reference
       unit copied 424 times.
     - The top code carries 3.55 mA (mirror segments of 231, 55 and 110
       units). The four reference units were built with the partly PTAT
       reference and not kept (see R18).
     - the project row ``pdc_mismatch`` over the ten samples of the
       feedthrough row.
   * - R14
     - major
     - Netlisting exits 10 without a word when PDK is unset.
     - The Makefile and ``.ci/run`` default PDK to sky130A.
     - ``.ci/run`` on a clean clone with PDK unset.
   * - R15
     - minor
     - The planted fault's patch applies only with fuzz.
     - Regenerated against the current files.
     - the faults check.
   * - R16
     - minor
     - A bench does not set one thread.
     - ``benches/loops.sp`` already set it; ``benches/tune.sp`` did not and
       now does.
     - reading.
   * - R17
     - major
     - With the swing capped near 0.9 V the chain reaches 13 % only with
       I2f/IDC of 0.87 to 0.90.
     - PA of 2 × 200 um with a 2.4 pF divider; PA coil 7.2 nH with a
       15.75 um match capacitor. Split drain and source met1 in the drawn
       devices halve the PA's drain-to-source coupling.
     - tx ``i2f_ratio`` and ``eff_pct`` at every corner.
   * - R18
     - blocker
     - With a flat current the cold PA swing outgrows its window.
     - A partly PTAT reference was built and reviewed (P1 to P6 below). It
       reached a fall of 6 to 8 % at −40 C, not 15 to 20 %, and its slower
       loops fell into limit cycles, so it was not kept. The top-code current
       is flat at 3.55 mA, and that part is listed as open. The PA's peak is
       held under 2.0 V at every corner by the 15.75 um match capacitor
       (1.98 V at fast_cold).
     - tx ``pa_vds_max_v`` and ``tank_amp_v`` at every corner.
   * - R20
     - major
     - An all-MIM tank needs 2.23 to 2.66 GHz nominal, which leaves nothing
       for extraction or the divider codes.
     - A fourth bank bit with a 0.21 pF unit; the fixed capacitors sized
       for the extracted tank; one divider code for every power code, so
       that no code changes the loading; tuning rows at the lowest power
       code.
     - tune at both end power codes at every corner, on the extracted core.
   * - R21
     - blocker
     - The squegging is a limit cycle of the loops, and AC margins about the
       silent point do not see it.
     - The step test in operation (C1 below) showed the headroom loop
       underdamped, and held-code runs at fast_cold showed the PA gates' bias
       feed (20 k from vgpa into the divider's 2 pF) as the slow element.
       The feed is 6 k and the headroom OTA has 2.5 pF at its output; the
       corner transmits and both loops damp their steps. The bias loop's
       ringing at fast_cold and the lowest power code (12 %) went with a
       smaller base Ctail segment. The loops' unity-gain frequencies in
       operation, read from the same steps, stand only 1.0 to 1.6 apart
       (three attempts in the design notes), which is listed as open.
     - the loop-step rows and ``loop_separation`` at pcode 0 and 3 at every
       corner.

Cases from a second reading of the plan
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - C1
     - major
     - Loop margins are taken about the silent DC point, a state the cell
       never runs in, and settle's 10 % allowance passes envelope ripple.
     - settle steps 3 uA into vg and then 1 uA into vgpa once the cell has
       settled, and measures the overshoot and ringing of V(tail) and V(ct)
       and the envelope ripple left after each step.
     - project rows ``loop_bias_overshoot``, ``loop_bias_ring``,
       ``loop_headroom_overshoot``, ``loop_headroom_ring`` and
       ``loop_ripple`` at pcode 0 and 3 at every corner; run I1 of the
       README with iref scaled by ±20 % (``--at iref_scale``).
   * - C2
     - major
     - No figure shows class C at the lowest power code; a weak or dead tank
       can pass settle.
     - settle prints the settled amplitude, frequency and g2/(2 wLO Ctail)
       with the boost at both power codes; a tank under 1 mV at ct fails the
       post.
     - project rows ``tank_amp_low`` (at least 0.4 V) and ``class_c_low``
       (at least 1) at pcode 0 at every corner. The always-on Ctail segment
       was made smaller for it (design notes).
   * - C3
     - major
     - No divider code is fixed, so rows can pass at codes that do not work
       together.
     - ``spice/codes.spice`` holds one divider code for each power code, and
       every bench takes its code from it. Code 0 serves every power code:
       at tt higher codes raise the class-C ratio at pcode 0 (1.05 at code 5)
       but cost 2.4 dB of output, and at pcode 3 code 0 is best on every
       figure.
     - every bench; tune at both end power codes.
   * - C4
     - major
     - Fast devices, 1.71 V, 85 C, 0.5 pF on iref: the window opens on a
       ringing nb, nf 3.1 mV low, efficiency 7.75 %.
     - Sharp window edge, wind-up clamp, ten-unit follower and sink, long
       supply switch.
     - ``signoff/crossing.toml`` (run F3).
   * - C5
     - major
     - Documents called one-bit bank steps safe, gave no wait before en or
       limit on iref's capacitance, and put ±250 kHz at ±0.35 V on vmod.
     - Documents corrected; ``gfsk_deviation`` listed.
     - Runs B1, B2 and G1; the wait and iref's capacitance have no recorded
       run.

Review of the partly PTAT reference
-----------------------------------

The change of the bias cell for R18 was described in the plan's terms and
read by one reviewer who had only the specification and that description.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - P1
     - major
     - vtref at vdd/12 leaves the tail mirror below saturation at ss, 85 C,
       1.71 V, and the 2f ripple adds to it.
     - vtref stays at vdd/9.
     - tx ``tail_min_v`` at every corner.
   * - P2
     - major
     - A vdd-ratio vctref gives the PA its most VDS at 1.89 V and cold
       (2.08 V estimated).
     - Kept as 7/18 vdd; the PA's peak VDS is printed at every corner and
       the 2.0 V target is listed where it is missed.
     - tx ``pa_vds_max_v`` at fast_cold and slow_cold.
   * - P3
     - major
     - A lower tt current lowers efficiency with nothing to make it up.
     - The efficiency came from the PA and divider (R17), not the current.
     - tx ``eff_pct`` at every corner.
   * - P4
     - minor
     - The PTAT figures disagree, and the res corners move the current by
       a further ±4.7 %.
     - Confirmed in simulation: the fall reached 6 to 8 % over every corner.
       The reference was not kept.
     - the bias attempt in the design notes.
   * - P5
     - minor
     - The supply-power ceiling leaves out the new branches' own current.
     - The top code is 3.55 mA with the first cut's bias cell.
     - ``pdc_mismatch``.
   * - P6
     - minor
     - A slower bias loop can delay settling past 500 ns.
     - Seen with the attempt (settle errors of 1 to 4 %); the kept bias
       cell settles within 0.1 %.
     - settle at pcode 0 and 3 at every corner.

Review of a filtered tail reference
-----------------------------------

The model's phase-noise estimate led to a change of the bias cell, described
in the plan's terms (nb split into an inner node and an output fed through
about 20 kohm with 20 pF to vss, a switch that shorts the resistor while the
start-up detector is active, a second disable pull-down, and 20 pF at vtref)
and read by one reviewer who had only the specification and that
description. The change was not built into the cell; its noise figures come
from scratch runs of the model (design notes, "Phase noise").

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - F1
     - blocker
     - The change leaves the estimate far above −120 dBc/Hz. The 396
       mirror units carry the diode's noise each, uncorrelated, which alone
       gives about −116 dBc/Hz, and ota_bias's own noise enters after the
       vtref capacitor inside the bias loop; the reviewer's total is about
       −102 dBc/Hz.
     - Not built. The scratch runs agree (design notes). Meeting the row
       needs longer mirror units in the drawn core, a quieter ota_bias and
       a filter pole near 30 kHz, so the row is listed with its best
       figure.
     - the model's ``pn_dbc`` and its shares at tt.
   * - F2
     - blocker
     - After the detector releases nb 90 mV low, the last step settles
       through the resistor into 24 pF (about 0.67 us), so the amplitude is
       not within 10 % at 500 ns at either end code.
     - Not built. A timed start-up window with a follower that drives nb
       would be needed.
     - settle at both end codes at every corner, if the change is taken up.
   * - F3
     - major
     - 20 pF at vtref with a Thevenin resistance of 50 kohm leaves vtref at
       about 80 mV 500 ns after power-up.
     - Not built; the string's share of the bias-loop term must be split
       from ota_bias's first.
     - the model's bias-loop share.
   * - F4
     - minor
     - The stated 400 kHz pole leaves out the diode's 1/gm and the mirror
       gates; it is nearer 240 kHz.
     - Noted.
     - —

Found right by the reviewer: both new poles lie outside the two loops, so
their margins are unchanged; the bypass switch's charge injection (about
0.2 % of the current), its leakage and on-resistance; sensing the filtered
nb in the detector; disable and re-enable; the area of two 100 um MIMs.

Review of the model's phase-noise estimate
------------------------------------------

The landing with the drawn core, the model and the datasheet was read as
built, with review runs of tx at tt in which the reference current was
modulated at the offset. The findings on the phase-noise estimate and on CI's
time are kept here; the others of that reading belong to the circuit work
that follows and are not yet built.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - R22
     - blocker
     - The model evaluated the tank at 1.25 MHz and added 6 dB. The PA
       doubles the tank's phase at the same offset, so every 1/f² share was
       6 dB and every flicker share up to 3 dB more pessimistic than it is.
     - The tank is evaluated at 2.5 MHz and the doubling adds 20·log10(2).
       The estimate of the same circuit went from −90.3 (run M1) to
       −100.9 dBc/Hz (run M2).
     - ``tests/test_fm.py``: a carrier phase-modulated at the offset and
       squared shows its sideband 6.02 dB higher at the same offset, read
       by the project's spectrum code, and the model's ``output_dbc`` gives
       the same; the model's ``pn_dbc`` (run M2).
   * - R25
     - major
     - The pushing was a static 50 uA step read while the loops still
       settled. At 2.5 MHz the stack current moves the tank less and with a
       lag, through the nb node's pole and the loops.
     - Each low-frequency source's transfer is read from a small sinusoidal
       current at 2.5 MHz into the port that the source drives (tail,
       vtref, vctref, vtune, vmod, one varactor gate of each kind), as FM
       from the tank's zero crossings. The tail's is 11.5 MHz/mA with 21.7°
       of lag, beside a static −14.4 MHz/mA from a step taken once the cell
       has settled (run M2). The nb reference's share is −101.5 dBc/Hz.
     - ``tests/test_fm.py``: the FM read-out on synthetic records of known
       deviation and phase, through a drift, two deviations read in either
       order, and garbled crossings; the model's ``pn_push_mhz_ma`` and
       ``pn_reference_dbc`` (run M2).
   * - R26
     - major
     - CI printed no CPU time, and a machine with 2 cores may run it near the
       two-hour limit.
     - ``.ci/run`` prints its wall and CPU time at its end, pass or fail,
       children included. The model's new runs add about 6 CPU-minutes to the
       bench and the same to its fault.
     - ``.ci/run``'s printed times: 2140 s of wall and 114 CPU-minutes on
       8 cores in run S5 (README, "CPU time").
   * - R31
     - major
     - The tail mirror's own noise bypasses any filter on nb and had no
       share of its own.
     - The mirror units (and their switches) are a share of their own,
       through the tail's transfer at the offset: −126.7 dBc/Hz (run M2),
       1.3 dB above its budget of −128 dBc/Hz, which longer mirror units
       must meet; the present mirror is unchanged.
     - the model's ``pn_mirror_dbc`` (run M2).

Review of the filtered reference with its start-up window
---------------------------------------------------------

The change that filters the tail reference was described in the plan's terms
(a res_high_po and MIM filter with its pole at 30 kHz or lower between nb
and the mirror's gates, a timed start-up window that shorts the filter
resistor and drives nb through a follower while it is closed, an RC on each
string tap, ota_headroom slowed in operation and sped up while the window is
closed, longer ota_bias loads, mirror units of four times the area, and 0.10
mA for OTAs and bias in operation) and read by one reviewer who had only the
specification and that description. The reviewer's figures are hand
estimates.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - W1
     - blocker
     - While the window is closed the nb loop has two poles, the diode's
       drain node and nb with about 50 pF, and with little capacitance on
       the drain node its margin is 8 to 22°; a follower at 40 uA settles
       nb to 1 mV in 440 to 730 ns, past the window.
     - The loop is compensated at ``shift`` (30 kohm with 0.8 pF), which
       gave 64° or more at every corner in a scratch AC run with the window
       held closed, and the filter capacitor is 43 pF. The follower and its
       sink run ten units at 100 uA, only while the window is closed, and
       the diode is tied to nb while the kick runs, so that the loop cannot
       wind up (design notes).
     - the row ``filter_settled`` at both end codes, every corner and the
       crossing fast_hot_low_supply (run F3: at most 0.36 mV).
   * - W2
     - blocker
     - ota_headroom's noise is thermal, so slowing it by cutting its gm
       lowers its share by at most 3.4 dB; only a larger output capacitor
       at the same gm cuts it by about 12 dB, and the window must then slew
       that capacitor.
     - Tried with 10 pF and a 5 uA tail plus an 80 uA boost pair while the
       window is closed. The slow loop left ct moving after each bank step,
       so tx's search chose the wrong code and efficiency fell to 11.93 %
       at tt, and the model's ISF failed on the drifting tank. Not kept;
       ota_headroom is unchanged (design notes, "Slowed headroom OTA").
     - ``phase_noise`` stays listed with its shares (run M3).
   * - W3
     - major
     - ota_bias is not budgeted, and at 2 MHz or more its thermal part
       cannot fall.
     - Its shares are printed by device; a variant with longer loads is
       recorded in the design notes. The row stays listed.
     - the model's ``pn_bias_loop_dbc`` (run M3).
   * - W4
     - major
     - A stacked device with the same gate as the diode is a long composite
       device: its lower device sits at 45 to 140 mV and the copy ratio moves
       by up to 95 %.
     - Not built that way. A cascode gated by nb was tried and raised the
       stack current by 40 %. The diode's drain is instead lifted by a
       matched level shift (M25, one unit, against the follower M26, three
       units at three times the current), so its drain sits at nb in both
       modes, and in operation M29 makes it a plain diode again. The stack
       current stays 3.57 mA at tt.
     - ``filter_settled`` and ``pdc_typical`` (run F1).
   * - W5
     - major
     - If the diode's drain is closed to nb while the filter switch still
       conducts, its charge lands on nf and is held by the filter.
     - The drain switch and the follower are driven from win through an RC
       and two inverters, so they let go about 20 ns after the filter
       switch.
     - ``filter_settled`` (run F1).
   * - W6
     - major
     - With the follower an ordinary nfet, the diode's drain may leave too
       little headroom at slow_cold with 8 uA.
     - The level shift and the follower are lvt devices, and the reference
       enters through a pmos switch, because an nmos switch could not pass
       iref with shift near 1.4 V.
     - ``filter_settled`` at slow_cold (run F1); the reference 20 % low is
       listed in ``signoff/pending`` (1.35 mV at slow_cold, code 3, in a
       run of an earlier cut of the window).
   * - W7
     - major
     - A charge-and-trip timer spreads over corners and the reference, so
       the opening cannot be held to 300 to 350 ns.
     - The timer is an RC (285 kohm, 1.8 pF) charged from vdd and does not
       follow iref; it opens 302 to 455 ns after enable over the corners.
       A timer run from a tail unit's current spread from 180 to 515 ns and
       was not kept.
     - the row ``window_open`` (at most 490 ns) at both end codes and
       every corner (run F1).
   * - W8
     - minor
     - A timer capacitor ten times too large still passes a row read at the
       end of a 3 us run, and a bypassed filter resistor passes both rows.
     - ``window_open`` reads the opening time against 490 ns, so a late
       window fails it. A bypassed filter resistor shows only in the
       model's reference share, which is printed; no row was added for it.
     - the faults ``window_stays_closed`` (caught by ``window_open``) and
       ``window_opens_at_enable`` (caught by ``filter_settled``).
   * - W9
     - minor
     - With reltol 1e-3 a node near 0.7 V is converged to about 0.7 mV,
       close to the 1 mV row.
     - Not rerun at a tighter reltol. The worst figure is 0.36 mV at
       fast_cold, code 3 (run F3), and nf also carries about 1 to 2 mV peak to peak
       of carrier ripple through the mirror's gate-drain capacitance, so
       the margin is thin and is written here.
     - —
   * - W10
     - minor
     - Power segments switched at their gates would dip nf when a code
       changes.
     - Not a case here: the segments are switched at their drains
       (``tail.sch``), so the mirror's gates stay on nf at every code.
     - —

Found right by the reviewer: the filter resistor's own share (about
−140 dBc/Hz) and the filter's attenuation of the diode (38 dB at a 30 kHz
pole), the switch's charge injection (about 0.04 % of the stack current),
the follower's leakage once it is off, the taps' filters outside both loops,
and an overhead of 0.10 mA reachable only with ota_headroom at 10 uA or less.

The findings of the plan's review that the filtered reference carries stand
as follows.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - R24
     - major
     - Efficiency stood about 0.5 points above both limits, so any loss
       from the filter or the mirror would take a row away.
     - Held: 12.54 % at tt and 8.55 % at fast_hot, 0.54 and 0.55 points
       above the limits. The bias OTA's longer loads (12.47 % at tt) and
       the slowed headroom OTA (11.93 %) were not kept for this reason.
     - ``eff_typical`` and ``eff`` (run F1).
   * - R30
     - blocker
     - A 30 kHz filter leaves any error at the window's opening in place
       at 500 ns, which settle's amplitude cannot see.
     - The window shorts the filter resistor from enable and drives nb
       through a follower, and a row reads nf at 500 ns against nb at the
       end of the run.
     - ``filter_settled`` at both end codes and every corner (run F1).
   * - R32
     - major
     - Cutting the bias loop's share by bandwidth alone breaks settle and
       the bank-step recovery.
     - The bias loop is unchanged. Its unity-gain frequency in operation
       reads 2.5 to 6.6 MHz at every corner and code except slow_cold,
       code 3, where it reads 1.96 MHz, just under the 2 MHz.
     - ``ugf_bias_mhz`` printed by settle (run F1).
   * - R35
     - blocker
     - The loops were budgeted as the bias loop alone, while the headroom
       loop was the larger share.
     - Both loops are printed by source. The string's taps are filtered
       (−138 and −142 dBc/Hz from the tap resistors, −153 from the string,
       in an earlier model run of the same taps),
       so the OTAs' own devices now set both loops: −117.3 (bias) and
       −114.1 dBc/Hz (headroom), together −112.6 against −128. Not met.
     - the model's ``pn_bias_loop_dbc`` and ``pn_headroom_loop_dbc`` and
       ``pn_terms.txt`` (run M3).
   * - R36
     - blocker
     - With the window closed, the filter capacitor and the mirror's gates
       hang on nb, which the diode alone leaves 7 to 20 mV low at 500 ns.
     - The window drives nb through the follower, and the row compares nf
       at 500 ns with nb's final value.
     - ``filter_settled`` (run F1); the fault ``window_opens_at_enable``.
   * - R37
     - major
     - ota_bias's input pair is thermal at 70 uA and cannot be bought down
       by current under the 0.10 mA overhead.
     - Its loads were lengthened in one variant, which lowered the bias
       loop from −117.3 to −119.6 dBc/Hz and cost 0.07 points of
       efficiency at tt, under the R24 margin, so it was not kept. The
       overhead stays at about 0.13 mA, listed.
     - the model's shares (runs M3 and M4); ``signoff/pending``.
   * - R38
     - blocker
     - ota_headroom needs about 18 dB, and a unity-gain frequency near
       0.6 MHz slows start-up past 500 ns.
     - Tried twice: 5 uA with 10 pF and a boost pair on the window (bank
       steps and tx's search failed), and 10 pF at the same gm (settle
       48 to 81 % at slow_cold). Neither was kept; the row stays listed.
     - design notes, "Slowed headroom OTA"; ``phase_noise`` in
       ``signoff/pending``.
   * - R39
     - major
     - The tail node near 2f cannot fall without spending margin.
     - Held: −126.6 dBc/Hz (run M3) against −126.5 in M2.
     - the model's ``pn_tail_2f_dbc`` (run M3).
   * - R40
     - major
     - A window stuck closed leaves nf equal to nb and passes the 1 mV row.
     - A second row reads the window's opening from the switch's gate.
     - the faults ``window_stays_closed`` (caught by ``window_open``: 3040
       ns, the whole run, in run S6) and ``window_opens_at_enable``, the
       timer capacitor at a quarter of its area (caught by
       ``filter_settled`` at the crossing fast_hot_low_supply: the window
       opens 79 ns after enable and nf is 197 and 199 mV off nb; in run F3,
       where it still ran at the four corners, 77 to 113 ns and 37 to
       258 mV). Two earlier versions of
       that fault, the timer resistor a hundred and ten times too short,
       stopped the tank at some corners, so settle's post gave no figures
       and runs S6 and S7 counted the row as not measured, not failed.

Review of the bank-step recovery and the CPU budget
---------------------------------------------------

The findings of the revised plan's review on the cell's edges stand as
follows.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - R23
     - blocker
     - At fast_cold the tank rings with a 40 ns period at code 0 and, after
       large bank steps, dies and restarts.
     - The ring was a loop through the mirror's gate, which the filtered
       reference removed (design notes, runs P1 to P4); its fault is
       ``mirror_on_unfiltered_gate``. tune now starts for 1 us and holds
       250 ns, and reads every step's recovery. The tank still dies after
       the steps that switch several units (into codes 2, 4, 8 and 12), and
       restarts with up to 50 % overshoot; three attempts on the binary
       bank's drive are in the design notes. A thermometer-coded bank keeps
       it alive in a schematic run but did not land.
     - tune met at every corner (runs T3 and S11); ``step_alive``, ``step_overshoot``
       and ``step_recovery`` at both end power codes, the first two listed;
       ``settle_reference_low`` and ``settle_reference_high`` at both end
       codes and every corner (runs F2 and S11).
   * - R32
     - major
     - A slower bias loop stretches the restart after a bank step.
     - The bias loop is unchanged; its unity-gain frequency in operation is
       printed by settle. The restart is set by the PA's and the pair's
       re-biasing once the tank has stopped, so the loop's speed does not
       keep the tank alive.
     - ``ugf_bias_mhz`` (run F2); ``step_recovery``.
   * - R34
     - major
     - The revision's added runs could take CI past 180 CPU-minutes, and a
       2-core machine past its two hours.
     - A table of the CPU time of every run that CI makes is in the README
       (run T3). Run S10 took 181 CPU-minutes with tune at 20 ps. tune now
       runs at 30 ps, with its figures compared at 10 to 25 ps (design
       notes), and the reference rows and their fault run settle only to
       2050 ns, at 30 ps. Steps that moved figures were not kept (README). No
       corner, row or sample count was dropped.
     - ``.ci/run``'s printed wall and CPU time (runs S10 and S11).

Review of the thermometer-coded bank
------------------------------------

A thermometer-coded bank (fifteen units on fifteen pins) was described in
the plan's terms, with the binary bank's failure at fast_cold, and reviewed
by hand against the specification. It did not land (design notes, "Bank
steps that switch several units"), so most findings bear on the next
drawing of it.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - T1
     - major
     - The description gave the plate resistors in squares, and at about
       300 ohm per square 21 squares are 6.3 kohm, not 21 kohm.
     - The description's "squares" were micrometres of length: 21 um at
       W 0.35 um is 60 squares, about 21 kohm. A 63 um resistor also
       carries a few fF along its body, which raises its loading at
       1.22 GHz.
     - the netlists (``res_high_po`` W 0.35 L 21).
   * - T2
     - major
     - A longer plate time constant keeps a unit's switch longer in its
       lossy range than the measured one-unit steps did.
     - Confirmed: with 63 um plate resistors the tank died after the steps
       into codes 1 to 3. The unit keeps 21 um.
     - run B4 (schematic tune at fast_cold, both lengths).
   * - T3
     - major
     - A PLL that moves several pins at once, or two steps closer than a
       few plate time constants, switches several units again.
     - The pin table must state that exactly one pin changes per step while
       the cell is enabled, and that larger changes are made with the cell
       disabled. Not written yet, because the bank did not land.
     - —
   * - T4
     - minor
     - At low codes fifteen off units load the tank more than four off
       bits.
     - Seen in the drawn cut: tx chose code 5 at tt and lost 0.36 points.
     - run B5.
   * - T5
     - minor
     - A binary code written onto the thermometer pins is not monotonic.
     - tune's post refused a pattern that is not a thermometer code in
       that cut; the pin table must say it.
     - —
   * - T6
     - minor
     - tune steps upward only.
     - Not run downward; tx's search also steps upward. Listed here.
     - —
   * - T7
     - minor
     - The CPU time of the benches is not given for the change.
     - Each run of the drawn cut took about three times as long.
     - run B5.
   * - T8
     - minor
     - V(ct) sits near 0.7 V while the specification places the centre tap
       near 0.6 V.
     - Outside the change and known: vctref is 7/18 vdd (R11 above).
     - tx ``ct_v``.
   * - T9
     - minor
     - 10 uA copied 396:1 would be 3.96 mA, more than the 3.55 mA drawn.
     - Outside the change: the mirror units sit at about 0.2 V of drain
       voltage against the diode's 0.73 V and carry about 9 uA each.
     - tx ``pdc_mw`` (run F2).
