Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. The table keeps each finding with its failing
case, the fix and the run that covers it. Figures are from the schematic in
the full ``signoff run`` of ``signoff/stiltstack.toml`` named in the README.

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
