=============
Design review
=============

The plan was reviewed against the specification before design work began,
and a second review of the plan followed. Each row below is a case that held,
with its severity, the fix that is now in the design and the test or run
that covers it. Results are schematic simulations from the runs named in
section 3; a result marked pending stands in signoff/pending with its
figure.

1 First review
==============

The table lists the ten cases of the first review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test and result
   * - R1
     - At the carrier the OTA's inverting input is no virtual ground, so
       det_out saw only Cin in series with Cf and the step fell to 10 to
       30 % of the law.
     - serious
     - C_hold of 2.33 pF MIM on det_out, follower at 0.5 uA, step budgeted
       with the law and the hold loss.
     - detlaw, step against the law at 30 and 15 mV with the real baseband
       as load (row detector_step, at most 10 %). Result: met, 2.7 to 6.3 % over the three corners (step 3.40 mV at 30 mV at tt).
   * - R2
     - A switch on the detector gate left charge at release and a trimmed-in
       offset of about 8.5 mV.
     - serious
     - Gate biased from vgb through 100 kOhm of res_high_po, cal shorts
       rf_in on the pad side of C_ac, no switch on the gate.
     - chain, cal_step_mv (bb_out 10 us after done against before start,
       row cal_step, at most 0.5 mV). Result: met, 0.21 to 0.31 mV over the three corners.
   * - R3
     - ngspice's gmin of 1e-12 S swamps the pseudo-resistor nodes and moves
       bb_out by tens of mV at ss_cold.
     - serious
     - gmin = 1e-15 in the spice options, pseudo-resistor diffusions on inm
       in an n-well tied to bb_out.
     - opgmin at ss_cold and ff_hot, gmin 1e-15 against 1e-16 (rows
       gmin_inm and gmin_bb, at most 0.1 mV, row baseline, at most 3 mV).
       Result: gmin_inm met (under 0.001 mV), baseline met (1.87 mV at most), gmin_bb 0.13 mV at ss_cold, pending.
   * - R4
     - One comparator sample a bit leaves 23 to 35 % of parts above 1.5 mV
       in silicon, which the noiseless transient cannot show.
     - serious
     - Each bit is the majority of SAMPLES = 255 comparator samples, sized
       in design/sizing.py from the cal-state noise and the widest step.
     - sarbench, 1000 searches around a comparator with the .noise sigma,
       white and correlated (row trim_decision, at most 1 %). Result: 7.5 % with the cal-state noise of bbnoise, pending.
   * - R5
     - The carrier envelope only raises bb_out, so a trip point below the
       baseline cannot be measured and code 0 cannot be reached.
     - serious
     - Offset measured with cal low, hysteresis off and the highest tap,
       as the signed distance from baseline to trip less v(vthr) - v(vref),
       mean of a rising and a falling carrier ramp. trimrange drives bias
       and core through a resistive inverting stage, both ways.
     - trim, 20 seeds (rows offset_trimmed and offset_untrimmed); known
       answers of the measurement with both signs in tests/test_offset.py.
       Result: 20 of 20 samples complete, offset after trim 1.09 mV at most (met), before trim 0.59 to 18.0 mV; the known-answer tests pass.
   * - R6
     - Binary DAC cells switch 31 units at the mid-scale carry, so a
       20-seed run passes or fails by luck.
     - moderate
     - Bits 3 and 4 drive three unary cells of 8 units, units of 24 um2,
       every unit its own instance.
     - trimrange, trip at all 32 codes, widest step at the corners and over
       20 mismatch samples (row trim_widest_step). Result: widest step 2.52 mV at tt, 2.99 mV at ff_hot, 2.56 to 3.27 mV over 20 samples at tt (reported).
   * - R7
     - A reset that leaves code 0 or 31, or a partial code, sticks data or
       loses the 15 mV pattern.
     - moderate
     - Reset sets trim = 16, cal = 1 and done = 0 (cal high at reset
       follows case S2 below).
     - sarreset (reset values and unknowns at every phase of a search),
       sarbench (reset in mid-search, then a full search). Result: sarreset 0 unknown outputs and 0 wrong reset values, sarbench 0 failures.
   * - R8
     - A ladder tap of about 4 MOhm put 11 mV rms of vref noise on the
       comparator.
     - moderate
     - vref on a diode-connected nfet foot with 11.6 pF of MIM.
     - bbnoise, .noise estimate of bb_out - vthr to 300 kHz and the vref
       share (rows noise and noise_vref). Result: 2.62 mV at tt (pending), vref share 0.24 mV (met).
   * - R9
     - The pseudo-resistor's sinh law gives 3 mV of droop a one and a
       ratcheting baseline.
     - moderate
     - Symmetric series pair of pfets, at most 10 pA at 200 mV.
     - pseudor at every corner (row pseudo_resistor), chain droop_mv.
       Result: 9.3 pA at ff_hot at most (met). The first one sits 5.3, 7.7 and 3.7 mV below the last one at tt, ss_cold and ff_hot, because a lone one is still settling at its centre, and the baseline at ss_cold is 0.12 mV lower after the pattern than before it. The rise reported earlier was solver error (doc/failures.rst, 1.8).
   * - R10
     - The current table left out vgb, the vref source, crossover current
       and the logic.
     - minor
     - Added to the budget; idd_ua excludes trim_sar.
     - biascur, the current of every branch at tt. Result: 5.46 uA in all at tt (reported).

2 Second review
===============

Three further cases were found by reading the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test and result
   * - S1
     - A zero after a one at ff_hot sits about 10 mV above the baseline at
       its bit centre with a 1.8 us closed-loop time constant, under 5 mV
       from the lower trip once noise and comparator delay are counted.
     - serious
     - GBW raised to 4.6 to 4.8 MHz (Cc 0.12 pF) with the OTA rules kept,
       and the zero after a one budgeted with noise and comparator delay in
       design/sizing.py.
     - chain prints highest_zero_mv at every corner (row zero_after_one);
       sizing prints zero_margin_mv. Result: highest zero 17.6, 17.7 and 15.4 mV below vthr at tt, ss_cold and ff_hot, and no bit error at any corner. The budget gives a 2.2 sigma margin for a zero after a one with 2.59 mV of noise.
   * - S2
     - A carrier present while the baseline settles drives the search to
       its end code once cal shorts rf_in.
     - serious
     - Reset holds cal high until the first search ends, so the baseline
       settles with rf_in shorted.
     - sarreset checks cal = 1 at reset; chainon runs the pattern with a
       carrier from power-up through the first 300 us of the search (row
       decode_carrier_at_powerup). Result: cal = 1 at reset checked by sarreset; chainon decodes with 0 bit errors at tt. A carrier through the whole search is not simulated (pending).
   * - S3
     - Fifteen samples a bit cannot hold 1.5 mV at 2 mV of noise: about
       8 % of trims end beyond it.
     - serious
     - SAMPLES raised to 255.
     - sarbench with SAMPLES = 15 at 2 mV gave 6.6 % (scratch run), with
       255 it is the R4 row above. Result: SAMPLES = 255; the estimate with the measured noise stays above 1 % (R4, pending).

3 Runs
======

The results of R2, R5, R9 and S1 and of S2's chainon come from ``signoff
sim`` runs of chain at tt, ss_cold and ff_hot, of chainon at tt and of trim
at tt on commit dde0942 on 2026-12-25, after those decks moved to reltol
1e-4. The other results come from one run of ``signoff run
signoff/wurx.toml`` on commit f3bbd56 on 2026-12-25, and the circuits and
decks behind them have not changed since. Both are schematic netlists with
junction areas and estimated wire loads, at tt (1.8 V, 27 C), ss_cold
(1.62 V, 0 C, res and cap high) and ff_hot (1.98 V, 70 C, res and cap low).
The SAMPLES = 15 figure of S3 comes from a scratch build of sarbench that is
not part of the project. The crossings of the specification (ss at 70 C, ff
at 1.62 V, sf and fs) were run only for single blocks in scratch decks while
designing, not for the chain.
