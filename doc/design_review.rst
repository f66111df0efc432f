=============
Design review
=============

The plan was reviewed against the specification before design work began,
and a second review of the plan followed; the first build was then reviewed
from a supply ramp (section 3). Each row below is a case that held, with its
severity, the fix that is now in the design and the test or run that covers
it. Results come from the runs named in section 6, with the core extracted
from its layout and the other cells from their schematics unless a result
says otherwise; a result marked pending stands in signoff/pending with its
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
       as load (row detector_step, at most 10 %). Result: met, 2.8 to 6.5 % over the three corners (step 3.40 mV at 30 mV at tt).
   * - R2
     - A switch on the detector gate left charge at release and a trimmed-in
       offset of about 8.5 mV.
     - serious
     - Gate biased from vgb through 100 kOhm of res_high_po, cal shorts
       rf_in on the pad side of C_ac, no switch on the gate.
     - chain, cal_step_mv (bb_out 10 us after done against before start,
       row cal_step, at most 0.5 mV). Result: met, 0.055 to 0.185 mV over the three corners.
   * - R3
     - ngspice's gmin of 1e-12 S swamps the pseudo-resistor nodes and moves
       bb_out by tens of mV at ss_cold.
     - serious
     - gmin = 1e-15 in the spice options, pseudo-resistor diffusions on inm
       in an n-well tied to bb_out.
     - opgmin at ss_cold and ff_hot, gmin 1e-15 against 1e-16 (rows
       gmin_inm and gmin_bb, at most 0.1 mV, row baseline, at most 3 mV).
       Result: gmin_inm met (under 0.0001 mV), baseline met (1.67 mV at most), gmin_bb met (0.045 mV at ss_cold). At the cold crossings ff_cold_hv and ss_passlow gmin_bb is 0.146 and 0.138 mV (make crossings, pending).
   * - R4
     - One comparator sample a bit leaves 23 to 35 % of parts above 1.5 mV
       in silicon, which the noiseless transient cannot show.
     - serious
     - Each bit is the majority of SAMPLES comparator samples, sized in
       design/sizing.py from the cal-state noise and the widest step. With
       the search on the follower (case V1) the cal-state noise is 0.127 mV
       and SAMPLES = 19.
     - sarbench, 1000 searches around a comparator with the .noise sigma,
       white and correlated (row trim_decision, at most 1 %). Result: met, 0 % of 1000 searches above 1.5 mV with the cal-state noise of the follower state (worst residual 1.35 mV).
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
       Result: 20 of 20 samples complete, offset after trim (after the Cf release) 1.11 mV at most (met), before trim 0.006 to 29.5 mV; the known-answer tests pass. make mismatch, 100 samples: offset after trim 1.22 mV at most, 0 of 100 above 1.5 mV; before trim 29.5 mV at worst and 30.5 mV at the mean plus 3 sigma, inside the 32.4 mV downward range at ss_cold with 3.0 and 2.0 mV to spare (doc/results/mismatch.rst). The search leaves up to about half a step (design/sizing.py), and half the widest step of a trimrange sample reaches 1.64 mV (R6), so a part whose offset falls in the middle of that step can miss; none of the 100 did.
   * - R6
     - Binary DAC cells switch 31 units at the mid-scale carry, so a
       20-seed run passes or fails by luck.
     - moderate
     - Bits 3 and 4 drive three unary cells of 8 units, units of 24 um2,
       every unit its own instance.
     - trimrange, trip at all 32 codes, widest step at the corners and over
       20 mismatch samples (row trim_widest_step). Result: widest step 2.64 mV at tt, 3.02 mV at ff_hot, 2.44 to 3.28 mV over 20 samples at tt (reported), with the sweep centred on bb_out; before that, sample 6 gave no value (doc/failures.rst 3.8).
   * - R7
     - A reset that leaves code 0 or 31, or a partial code, sticks data or
       loses the 15 mV pattern.
     - moderate
     - Reset sets trim = 16, cal = 1 and done = 0 (cal high at reset
       follows case S2 below), and closes every settle switch (case B1).
     - sarreset (reset values and unknowns at every phase of a search),
       sarbench (reset in mid-search, then a full search). Result: sarreset 0 unknown outputs and 0 wrong reset values over 67,549 checks, the settle outputs among them; sarbench 0 failures.
   * - R8
     - A ladder tap of about 4 MOhm put 11 mV rms of vref noise on the
       comparator.
     - moderate
     - vref on a diode-connected nfet foot with 11.6 pF of MIM.
     - bbnoise, .noise estimate of bb_out - vthr to 300 kHz and the vref
       share (rows noise and noise_vref). Result: 2.63 mV at tt (pending), vref share 0.24 mV (met).
   * - R9
     - The pseudo-resistor's sinh law gives 3 mV of droop a one and a
       ratcheting baseline.
     - moderate
     - Symmetric series pair of pfets, at most 10 pA at 200 mV.
     - pseudor at every corner (row pseudo_resistor), chain droop_mv.
       Result: 13.3 pA at ff_hot (pending), since the Cf switch of case B1 adds its junction on inm (doc/failures.rst 5.3); 0.26 pA at tt. The first one sits 5.3, 7.9 and 3.3 mV below the last one at tt, ss_cold and ff_hot, because a lone one is still settling at its centre. The rise reported earlier was solver error (doc/failures.rst, 1.8).
   * - R10
     - The current table left out vgb, the vref source, crossover current
       and the logic.
     - minor
     - Added to the budget; idd_ua excludes trim_sar.
     - biascur, the current of every branch at tt. Result: 5.53 uA in all at tt (reported), 5.55 uA while receiving (chain).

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
       sizing prints zero_margin_mv. Result: at threshold code 3 the highest zero sits 39.1, 41.0 and 35.1 mV below vthr at tt, ss_cold and ff_hot, 10.99 sigma from the lower trip at ff_hot at the least (case B3), and no bit error at any corner. The budget of design/sizing.py is still worked at the 22 mV threshold of code 2 and gives 2.2 sigma there.
   * - S2
     - A carrier present while the baseline settles drives the search to
       its end code once cal shorts rf_in.
     - serious
     - Reset holds cal high until the first search ends, so the baseline
       settles with rf_in shorted.
     - sarreset checks cal = 1 at reset; chainon runs the pattern with a
       carrier from power-up through the first 300 us of the search (row
       decode_carrier_at_powerup). Result: cal = 1 at reset checked by sarreset; chainon decodes with 0 bit errors at tt, 12.8 sigma. A carrier through the whole settle sequence is not simulated (pending).
   * - S3
     - Fifteen samples a bit cannot hold 1.5 mV at 2 mV of noise: about
       8 % of trims end beyond it.
     - serious
     - SAMPLES raised to 255, then set to 19 once the search ran on the
       follower (case V1), whose noise at the comparator is 0.127 mV.
     - sarbench with SAMPLES = 15 at 2 mV gave 6.6 % (scratch run); with
       19 at the follower's noise it is the R4 row above. Result: SAMPLES = 19, trim_decision 0 % (R4, met).

3 Review of the first build
===========================

The first build was run from a supply ramp and with inputs above the
specified amplitude, its decode margins were read against the .noise
estimate, and the settle phase that followed was reviewed by reading. Each
row below is a case of that review with the fix now in the design and the
test or run that covers it. Results are from the runs named in section 6,
on the extracted core unless the row says schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test and result
   * - B1
     - From a supply ramp with trim_sar in reset, bb_out was still far from
       vref 3 ms later (101 mV above at tt, 336 mV below at ss_cold, at the
       top rail at ff_hot) and vgb was still falling, because vgb, the
       detector's mirror gate and Cf are held only by pseudo-resistors. A
       power-up followed by the search and the pattern did not decode at tt
       and ss_cold.
     - serious
     - Settle phase: reset closes a switch across the vgb filter, one
       across the mirror-gate filter and one across Cf, and switches extra
       compensation into the OTA. trim_sar opens the bias switches
       25 clocks after start, waits 200 clocks (SETTLE), runs the search
       with Cf shorted, opens Cf after the last bit while cal still shorts
       rf_in (case M1), drops cal and removes the extra compensation
       2 clocks later, and raises done 20 clocks after that. Every switch is
       a kit device with its well or isolated p-well on its partner node.
     - powerup, supply and ibias from 0 V in 20 us with no operating point
       (uic), host sequence, search, pattern at 30 mV, every corner (rows
       decode_powerup and margin_powerup, own). Result: 0 bit errors at every corner, margins 11.1 sigma (ff_hot) to 13.2 sigma, from a ramp with no operating point; the sequence ends 3.55 ms after start.
   * - B2
     - A burst far above 30 mV rails bb_out, and the charge left on Cf
       bleeds off through picoamperes, so later zeros read as ones.
     - serious
     - Input range rated by an amplitude sweep; the recovery is the host
       sequence: rst_n low, then start, which closes every settle switch
       and repeats the search.
     - make range, chain at 30 to 500 mV at tt, ss_cold and ff_hot
       (doc/results/range.rst); recover, a 1 V peak burst of 20 us, the
       recovery sequence and the pattern at 30 mV at every corner (row
       decode_after_overload, own). Result: tt and ff_hot decode with zero bit errors from 30 to 500 mV, ss_cold only to 30 mV: at 60 mV a lone zero is lost, as data falls 0.32 us after the bit centre (doc/failures.rst 7.1, pending). recover gives 0 bit errors at every corner after a 1 V burst that left bb_out 286 to 500 mV below vref, with margins of 10.9 to 13.2 sigma.
   * - B3
     - At 15 mV at tt a lone one reached 1.7 mV above the upper trip point
       against 2.62 mV rms of noise, while the noiseless transient showed
       no error.
     - serious
     - Every decode run prints the margin of its worst one and its worst
       zero in sigma of the .noise estimate of the receive state at its own
       corner (benches/rxnoise.py, within the same bench). Threshold
       code 3 (44 mV) with hysteresis above 20 mV peak, code 1 without
       hysteresis below, tap 1 moved to 13.5 mV (doc/failures.rst 5.4).
     - chain at 30 mV at every corner (row margin_30mv, at least 6, own)
       and at 15 mV at tt (row margin_15mv, at least 4.5, own); powerup,
       recover and chainon print the same. Result: at 30 mV 0 bit errors and 11.0 to 13.1 sigma over the three corners (ff_hot least), at 15 mV at tt 4.92 sigma (met). On the schematic (make schematic) 11.4 to 14.4 sigma at 30 mV and 4.68 sigma at 15 mV.
   * - B4
     - The 20 trim samples took about 12 minutes each, and with the
       extracted and schematic runs of the drawn core CI passed 30 minutes.
     - moderate
     - The majority vote went from 255 to 19 samples a bit once the search
       ran on the follower, whose noise at the comparator is 0.13 mV
       (sizing in design/sizing.py), and trim and chain run the product's
       count. A build with fewer samples would shorten only the 105 search
       clocks of the 355 of a sequence, and was not made.
     - CI time, stated at each landing. Result: .ci/run on a clean clone of 6a80a4b took 41.2 minutes on 8 cores, over 30 minutes, pending (ci_time); the 20 trim samples take over half of the CPU time.
   * - V1
     - A Cf switch opened before the search leaves a release step that
       decays over 60 ms while the bits are decided, so part of it is
       trimmed in and then vanishes.
     - serious
     - The search runs with Cf shorted and Cf opens after the last bit.
       The switch is a transmission gate (nfet W=0.42, pfet W=1.4) whose
       pfet width matches the overlap charge of the two devices, driven by
       slow edges (doc/failures.rst 5.2).
     - trim measures the offset after the Cf release (row offset_trimmed);
       powerup prints the release step (row release_step, at most 0.3 mV,
       own); drift follows bb_out for 50 ms after the release at tt and
       ff_hot (row baseline_drift, at most 0.3 mV, own). Result: offset after trim 1.11 mV at most over 20 samples (met), release step 0.05 to 0.18 mV (met), drift over 50 ms 0.035 mV at tt and 0.126 mV at ff_hot (met).
   * - V2
     - With one edge for every switch the vgb and mirror-gate kicks land
       after Cf has opened, and the criteria were stated on the held nodes
       instead of bb_out.
     - serious
     - The bias switches open first, 200 clocks before the first bit, with
       slow edges from starved inverters on a bias branch of their own
       (doc/failures.rst 5.1), and a pfet dummy on the complementary edge
       beside each switch returns its overlap charge. Each criterion is stated at bb_out: vgb referred by the
       closed-loop gain and detector slope (37), the mirror gate by 13.
     - powerup prints the residual of vgb and of the mirror gate referred
       to bb_out at the Cf release (rows residual_vgb and residual_mirror,
       at most 0.1 mV, own). Result: vgb 0.004 to 0.033 mV and mirror gate 0.020 to 0.057 mV at bb_out over the three corners (met).
   * - V3
     - Switch junctions to a rail on a pseudo-resistor node leak femto-
       amperes that do not cancel over corners, and ngspice's gmin adds to
       them, moving bb_out by millivolts over seconds.
     - serious
     - The vgb switch sits in an isolated p-well on vgb_raw with its pfet
       dummy in an n-well on vgb_raw, the mirror-gate switch in a p-well on
       ib_det, and the Cf gate's wells on bb_out with the pfet sharing its
       inm diffusion with the pseudo-resistor (doc/failures.rst 5.3).
     - drift at tt and ff_hot (row baseline_drift); opgmin at ss_cold and
       ff_hot with the switches in place (rows gmin_inm, gmin_bb, own);
       pseudor (row pseudo_resistor). Result: drift as in V1 (met); gmin_inm under 0.0001 mV and gmin_bb 0.045 mV at ss_cold (met); pseudo_resistor 13.3 pA at ff_hot against 10 pA (pending, doc/failures.rst 5.3).
   * - V4
     - No tap of the first ladder gave 4.5 sigma at 15 mV with 2.62 mV of
       noise, and code 2 gave only about 4.5 sigma to the ff_hot zeros at
       30 mV.
     - serious
     - Each decode row runs at the code of its input range: code 3 at
       30 mV and above, code 1 at 13.5 mV without hysteresis at 15 mV.
     - The margins of B3. Result: code 3 at 30 mV gives 11.0 sigma at the least (ff_hot), code 1 at 15 mV gives 4.92 sigma at tt; both rows met.
   * - V5
     - With Cf shorted the OTA drives Cin in series with C_hold, about
       1.6 pF, and the non-dominant pole falls to about 0.43 GBW.
     - serious
     - During settle a 0.5 pF MIM (15.8 by 15.8 um) is switched across
       Cc by a pfet on the first-stage output, drawn with the core.
     - loopsettle, Tian probe at the OTA output in the settle state at
       every corner (row settle_phase_margin, at least 55 deg, own).
       Result: 71.8 to 84.0 degrees over the three corners (met), and 69.3 to 81.8 degrees at the seven crossings (make crossings).

4 Review of the model records
=============================

The long records on the model (doc/results/model_search.rst) were read as
a review of the sequence with a carrier present. The table gives the case
that held.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test and result
   * - M1
     - A carrier in the 20 clocks between cal low and the Cf release was
       stored on Cin as the reference, so bb_out sat about 115 mV under
       its baseline with the carrier off and every bit read as a zero for
       seconds (model at every corner, transistors at tt, doc/failures.rst
       4.3).
     - serious
     - Cf opens after the last bit while cal still shorts rf_in, cal falls
       2 clocks later with the extra compensation, and done rises 20
       clocks after that.
     - make search-record, the model with trim_sar from reset and a 30 mV
       carrier on through the sequence at three corners and keyed at
       twelve phases at tt, with one transistor run at tt; sarbench checks
       the order of the outputs. Result: 0 bit errors after done in all 18 model runs (trim code 14 with and without the carrier), against 5 of 5 ones lost by the transistors and the model before the fix (doc/results/model_search.rst). The transistor run at tt after the fix read the frame 001011001100, but the same deck run again on the same files shows a d_cosim error (time reversal in the Icarus shim at 3.575 ms), for which signoff sim voids a run, as the run before the fix showed too; that check stood open until the step back behind the logic was cured (doc/failures.rst 8.5): the transistor run in the record of commit 93456ca read the frame with 0 bit errors and a verdict of figures (doc/results/model_search.rst).

5 Review of the adaptive threshold
==================================

The adaptive mode and the drawn leaves were reviewed by reading and hand
calculation against the measured figures of the drawn core. Each row below
is a case of that review with the fix in the design and the run that covers
it. Results come from the runs named in section 6, on the extracted core
with every other leaf from its schematic unless the row says model.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test and result
   * - A1
     - One floor cannot serve both the first one at 15 mV and the idle
       zeros: 4.5 sigma on the first one needs a trip of 14.8 mV or less
       at tt, 6 sigma on the idle zeros 15.8 mV or more, 17.0 mV at ff_hot.
     - serious
     - The adaptive mode is rated from 20 mV with its floor on tap 2 of the
       vthr ladder (22.0 mV at tt, 19.97 at ff_hot, 23.83 at ss_cold), and
       15 mV stays on pin-set code 1 without hysteresis. A floor at 19 mV
       left the idle zeros at 5.43 sigma at ff_hot, since the baseline sits
       1.4 mV over vref there (doc/failures.rst 9.3, 9.4).
     - adaptive at 20 mV at every corner, printing the margin of the
       first one and of the leading idle zeros (row adaptive_idle_margin,
       at least 6 sigma, own). Result: 0 bit errors at every corner; idle zeros 8.61 sigma at tt, 9.81 at ss_cold and 6.33 at ff_hot, first one 9.73, 11.05 and 7.95 sigma (met).
   * - A2
     - The chain's poles and the comparator put a data edge about 2.6 us
       after its carrier edge at 20 mV at ff_hot, so an eye of 3 us either
       side fails at the low end.
     - serious
     - The budget is the latency from carrier edge to data edge, at most
       3.5 us on every edge, which leaves 1.5 us to the bit centre and
       bounds any cut of OTA or comparator current.
     - adaptive prints the longest latency of a rising and of a falling
       data edge and counts stray edges, at 20 and 500 mV at every corner
       (rows adaptive_latency, at most 3.5 us, and adaptive_stray_edges,
       own). Result: at 20 mV the longest data edge comes 2.75 us after its carrier edge at tt, 2.73 at ss_cold and 2.86 at ff_hot, at 500 mV 0.69, 0.75 and 0.61 us, with no stray edge (met).
   * - A3
     - No element gives both the hold over eight zeros and the return
       within milliseconds at every corner: the pseudo-resistors spread by
       15,000 and a subthreshold bleed is constant.
     - serious
     - The levels are running averages of samples taken at the clock edges
       on two 0.21 pF capacitors that alternate bit by bit and share with
       V1 (8 units, ratio 8.95) or V0 (24 units, ratio 24.6), so the time
       constant is a capacitor ratio in clock periods (cells/levels.spice).
     - levels, the leaf with the bias cell at every corner (rows
       levels_hold, levels_return and levels_reference_error, own).
       Result: V1 loses 0.43, 0.43 and 0.41 mV of a 450 mV level over eight zeros, returns to within 0.1 mV of the floor 6.6, 25.9 and 5.6 us after the clear, and after a frame of 45 mV swing the reference lies 0.29, 0.42 and 0.12 mV from V0 + (V1 - V0)/2 at tt, ss_cold and ff_hot (met). After a 450 mV frame it lies 5.5 to 7.8 mV off, 3 % of the half eye, from the divider's coupling (doc/failures.rst 9.1).
   * - A4
     - A reference tied to the fixed baseline follows only half of the
       sag of a long record at ff_hot, where the high-pass is at 3.6 Hz.
     - serious
     - The reference is V0 + k (V1 - V0) with V0 the average of the
       zeros, so a sinking waveform takes the reference with it.
     - make ber on the model at 20, 30 and 500 mV at every corner, 10,220
       bits of PRBS-9 in the adaptive mode with the .noise sigma injected
       at bb_out. Result: 0 bit errors in 10,220 at 20, 30 and 500 mV at tt, ss_cold and ff_hot (model, run H). At ff_hot the zeros sink by 17 mV over the record at 20 mV and by 37 mV at 30 mV, and the reference follows them; the pin-set mode with code 3 loses 1 bit at 30 mV there.
   * - A5
     - Noise lifts a peak-held level, and neither the silent transient nor
       the linear .noise run shows it.
     - moderate
     - The levels average samples. The model records and one transistor
       run put the noise at bb_out ahead of the level samplers.
     - make ber and make sweep (model), and make noise-record, the
       adaptive bench at 20 mV at tt with Gaussian steps at the OTA's input
       against the same run without them (transistors). Result: the model records read every bit in the adaptive mode with the noise ahead of the samplers (A4). The transistor run carried 2.23 mV rms at bb_out and decoded the pattern with no error; its least margin, one draw of the noise read against the .noise sigma, was 7.11 sigma against 8.30 without the source (run H).
   * - A6
     - The settle sequence did not clear a held level, so a frame after an
       overload and the sequence kept 3.2 sigma at ff_hot.
     - moderate
     - clear_levels is high through reset, the sequence and every re-zero,
       and ties V1, V0 and the reference to taps 3, 0 and 2.
     - burst, four ones at 500 mV and a 20 mV pattern 0.66 ms later at
       every corner in the adaptive mode (rows burst_decode and
       burst_margin, own). Result: 0 bit errors at every corner, margins 8.38 sigma at tt, 9.27 at ss_cold and 6.43 at ff_hot (met).
   * - A7
     - The eye at 20 mV at ff_hot leaves 6.4 sigma a side, and decay,
       sampler offset and trim residual together could leave the last zero
       of a run at 5.0 sigma.
     - moderate
     - The reference error is budgeted as one sum of at most 1.2 mV at
       20 mV at ff_hot; in the mode the search trims the comparator against
       bb_out itself, so the OTA's offset does not enter the reference.
     - The chain at 20 mV at ff_hot over the 20 mismatch samples named by
       the review was not run (about 180 core-minutes, review_A7_mismatch
       in signoff/pending). Result: not run; the levels bench gives the reference error without mismatch (A3), and the adaptive rows keep 6.33 sigma at 20 mV at ff_hot.
   * - A8
     - CI took 35.6 minutes against 30, and the drawn leaves and a range
       sweep in CI would add far more.
     - moderate
     - Only the two ends of the rated range run in CI, the sweep is
       make range, and the cost of the benches was read from their time
       steps and cut where the figures allowed (doc/failures.rst 8.6).
     - .ci/run timed on a clean clone, with the core-minutes of each bench.
       Result: .ci/run on a clean clone of commit 7d7cf36 took 78.1 minutes with record runs beside it, 462 CPU-minutes of ngspice, against 30 minutes (pending, ci_time); the drift bench fell from about 34 to under 6 CPU-minutes, the trim samples take 151, the adaptive and burst rows 112 (README.md, section 4).
   * - A9
     - An average rises by an eighth of the swing on the first one, so the
       lone zero after a frame's first one is lost at 60 mV at ss_cold as
       at code 3.
     - serious
     - copy_one writes the first one after a clear whole into V1 (bb_out
       straight onto C1 for the second half of that bit), later ones
       average into it, and after 16 zeros in a row following a one the
       logic clears the levels, so every frame starts at the floor.
     - adaptive at 500 mV at every corner, with the latency of the falling
       edges; make range at 60 mV at ss_cold; burst for a strong burst
       followed by a 20 mV frame. Result: the falling data edge comes 0.69, 0.75 and 0.61 us after its carrier edge at 500 mV at tt, ss_cold and ff_hot, and every bar is met at 45, 100 and 200 mV at ss_cold (make range, run F); the 60 mV run at ss_cold did not finish while the machine was loaded. The burst case is A10.
   * - A10
     - A strong burst left bb_out about 466 mV under its baseline and
       still 426 mV under it 100 us later, because the pseudo-resistor had
       moved charge onto Cf, and nothing told the host to run the
       recovery sequence.
     - serious
     - After 16 zeros in a row following a one, trim_sar re-zeroes the
       baseband by itself: done falls, cal shorts rf_in and Cf is shorted
       for 20 clocks, Cf opens, cal falls 2 clocks later and done rises 20
       clocks after that (42 clocks, 0.42 ms). 20 clocks let the kick that
       the clear of the levels gives vref decay before Cf opens
       (doc/failures.rst 9.3). done low tells the host not to read data.
     - burst at every corner (rows burst_decode and burst_margin). Result:
       before the re-zero bb_out sits 424, 506 and 291 mV under its baseline at tt, ss_cold and ff_hot; the 20 mV pattern after it decodes with 0 bit errors and 6.43 to 9.27 sigma (met), and done is low for 420 us.

6 Runs
======

Unless a result names another run, the results of sections 1 to 4 come from
one run of ``signoff run signoff/wurx.toml`` in ``.ci/run`` (``make test``)
on a clean clone of commit 6a80a4b on 2026-12-26, before the OTA was
resized and the level samplers were added, where the core cell is simulated
from the netlist extracted from build/gds/core.gds and bias, detector and
baseband from their schematics with junction areas and estimated wire
loads, at tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, res and cap high) and
ff_hot (1.98 V, 70 C, res and cap low). The schematic figures of B3 come
from ``make schematic`` in the same ``make test``. The crossings come from
``make crossings`` and the input range of B2 from ``make range``, both on
commit 0e9aab3, and the 100 mismatch samples from ``make mismatch`` with the
benches of 6a80a4b; each has its table in doc/results/. The SAMPLES = 15
figure of S3 comes from a scratch build of sarbench that is not part of the
project. Case M1 comes from ``make search-record`` and its transistor run in
a clean checkout of commit 6aa7db8 for the cases before the fix, and in a
clean clone of commit 93456ca for the transistor run after it.

The results of section 5 come from ``signoff sim signoff/wurx.toml adaptive
burst levels --corner tt,ss_cold,ff_hot`` on the files of commit 93456ca
(adaptive at 20 and 500 mV), from the records of ``make ber sweep
search-record``, ``make noise-record`` and ``make range`` in a clean clone
of that commit, and from run A of the datasheet (7d7cf36) for A8. The
circuits of 93456ca differ from those of run A only in tap 1 of the vthr
ladder (13.5 against 14.4 mV, doc/failures.rst 9.6), which the adaptive
mode does not use.
