===========================
Design attempts that missed
===========================

Each entry is a design attempt that missed a limit or a target, with its
cause and the fix that followed. Figures come from ``signoff sim`` runs of
the bench named at the corner named, unless the entry says that a scratch
deck was used. In sections 1 to 4 they are schematic simulations; from
section 5 on, a run that holds the core simulates it extracted from its
layout, and the other cells from their schematics, unless the entry says
schematic.

1 Detector
==========

1.1 Follower at 6 nA per square
-------------------------------
A follower of W=40 L=0.5 gave a step of 89.6 % of the law at tt (detlaw).
The kit's pfet is not exponential at that current density, because its
kappa drifts from 0.73 at 25 pA to 0.45 at 10 nA per square. The follower
became W=5 L=0.5 at 50 nA per square, where kappa is flat. Of twelve sizes
tried in scratch decks this one gave the best fit and the largest step.

1.2 Current source as one wide device
-------------------------------------
One W=10 nf=10 device mirrored from a W=1 diode gave 0.32 uA instead of
0.5 uA, and a W=2 diode into W=20 nf=10 gave a ratio of 7.4. The kit's
model does not scale current with nf as with separate fingers. The source is
now ten repeated copies of the diode device (ratio 9.94).

1.3 Detector step against the budget
------------------------------------
The step is 3.4 mV at 30 mV and 0.87 mV at 15 mV at tt (detlaw), about 65 %
of the budget, because the kit's pfet has a kappa of 0.44 to 0.47 and not
the 0.75 that the budget assumed. At a closed-loop gain of 30 the 15 mV ones
reached only 1.3 mV above the 22 mV threshold, under the upper trip point
(chain at tt, 15 mV, three bit errors). The closed-loop gain was raised to
40 (Cin of 40 units of Cf), which brought the 15 mV ones to about 5 mV above
vthr at tt.

1.4 Noise of vgb and of the follower current
--------------------------------------------
In the first cut the vgb follower added 1.22 mV and the ib_det mirror about
1.6 mV at the comparator input (bbnoise at tt, .noise estimate). Plain
res_high_po and MIM filters could not help, because with the corner inside
the band the kT/C noise of the filter capacitor stays in band (20 uV for
10 pF, 0.8 mV at gain 40). vgb and the detector's mirror gate are now fed
through pfet pseudo-resistors, which put the corners below 10 Hz, and vgb is
held to vref by 20 pF. The bias and detector shares fell to 0.83 mV against
a 0.7 mV target.

1.5 Larger followers for noise
------------------------------
A follower of W=20 L=2 met the noise target (0.70 mV) but drew 4.3 fC of gate
charge a 40 us burst from the filtered vgb, which fell 0.3 mV and left bb_out
6.5 mV high after the burst at ff_hot. Wide short followers (W=40 L=1, W=30
L=0.75) missed the detector law (12.1 and 9.7 % at tt, 15.7 and 13.3 % at
ff_hot). W=10 L=1 was kept, which still leaves bb_out 2.5 to 3.6 mV high
after a burst (scratch deck, tt and ff_hot).

1.6 Kick on vref at each cal edge
---------------------------------
When cal toggled, bb_out - vref stepped by -2.8 and +1.5 mV and recovered over
about 80 us, so chain's cal_step_mv read 3.4 mV at tt against 0.5 mV. The
vthr hold capacitor went to vss, so each cal edge, which moves vthr by
22 mV, dumped 22 fC into vref (+1.7 mV). The capacitor now goes to vref, and
vgb follows vref, so det_out moves with inm. cal_step_mv fell to 0.28 mV at
tt.

1.7 Baseline rise after bursts at ss_cold
-----------------------------------------
With vgb held to vref by 20 pF and fed through a pseudo-resistor, each burst
moves vgb, which recovers only through that pseudo-resistor (about 1 TOhm at
ss_cold). Over the pattern at 30 mV the baseline rose 8.6 mV at tt and
15.9 mV at ss_cold, where a zero after the last one sat 7.3 mV below vthr and
read as 1 (chain, one bit error at ss_cold, the signoff run of section 3 of
the design review). A scratch deck with R_g returned to vss instead of vgb
cut the rise to 3.2 mV and put the highest zero 19 mV below vthr at tt, but
cal_step_mv rose to 2.56 mV: the bias cell's tap switching still moves vref
by about 80 uV at each cal edge, and without vgb following vref that reaches
bb_out multiplied by 41. The row decode_30mv stood in signoff/pending for
ss_cold until the cause was found (1.8).

1.8 Baseline rise at reltol 1e-3
--------------------------------
The baseline rise of 1.7 was an error of the solver and not of the circuit.
At the default reltol of 1e-3 ngspice accepts a time step once the node
voltages change by less than 0.1 % between iterations, about 0.25 mV on vgb,
and on nodes held only by pseudo-resistors nothing pulls such errors back.
During a burst they add up. A scratch deck of the front end at ss_cold, with
three carrier groups and no search, run with the start-up settings of
signoff, gave a vgb - vref drift of -159 uV and a baseline rise of 5.5 mV at
reltol 1e-3, and +4 uV and -0.2 mV at reltol 1e-4. Without ngspice's hsa
setting and at reltol 1e-3, the same deck gave anything from +1.5 to -25 uV
after one burst for fixed steps from 12 ns down to 0.5 ns, and its
three-group drift went from -161 to +4 uV when three zero-volt sources were
added in series at the detector gate, which marks it as solver noise. The
chain, chainon and trim decks now set reltol = 1e-4. The chain at ss_cold
then decodes with no bit error, its highest zero 17.7 mV below vthr and its
baseline 0.12 mV lower after the pattern than before it (signoff sim, chain
at ss_cold, commit dde0942). The vgb figures of 1.5 and 1.7 were taken at
reltol 1e-3, include this error and were not run again.

2 Baseband stage and OTA
========================

2.1 First OTA unstable
----------------------
The first sizing (pair W=4 L=8, loads W=14 L=0.5, driver W=172 L=0.5) had an
open-loop phase margin of 16 to 20 degrees into 0.25 pF (otaol, scratch).
The driver's 0.25 pF of gate sat on the first-stage output, and the long
pair added a zero near 14 MHz. The pair was made smaller and the pfets
moved to L=0.25.

2.2 Mirror ratios by width
--------------------------
nfet mirrors scaled by W (a W=1 or W=2 diode into W=14 and W=86) carried 24
to 27 % too much current, and nf still left 15 %. Every ratio is now made of
repeated identical unit instances.

2.3 Second-stage gm at ss_cold
------------------------------
gm2/gm1 was 9.98 at ss_cold, under the rule of 10, because the pfet reaches
only 17.6 to 18.8 of gm/Id in weak inversion against 21 to 26 for the nfet.
The input pair moved into moderate inversion (W/L 0.75), giving 10.1 to
11.4.

2.4 GBW under the 4.5 MHz target
--------------------------------
With gm2 of at least ten times gm1, gm1 was held near 3.6 uS, so Cc became
0.133 pF and GBW 3.3 to 3.7 MHz (otaol). The second pass raised the OTA to
3.8 uA (tail of 9 units, sink of 65), moved the loads and the driver to
L=0.18 and cut Cc to 0.12 pF, giving 4.6 to 4.8 MHz with gm2/gm1 of 11.0 to
11.3 and the second pole at 2.3 to 2.7 GBW.

2.5 Driver length against the second pole
-----------------------------------------
A driver at L=0.25 or L=0.2 put the second pole at 2.0 to 2.15 GBW at ff_hot
whenever GBW at ss_cold reached 4.5 MHz. L=0.18 fixed that at the cost of
open-loop gain (48 dB at ff_hot). With the loads left at L=0.25 the
systematic offset was +4.2 mV at ff_hot, over the 3 mV baseline row, so the
loads moved to L=0.18 too.

2.6 Noise at the comparator input
---------------------------------
bbnoise gave 3.20 mV rms at tt against a budget of 2.0 mV in the first cut
(a .noise estimate): OTA 2.27 mV (thermal 1.40, flicker 1.78), bias cell
1.65 mV, detector 1.50 mV. Load degeneration of 300 kOhm cut the OTA share to
1.86 mV for 2.4 degrees of phase margin and was not kept. After the second
pass the total is 2.59 mV at tt, of which the OTA gives 2.49 mV (thermal
1.49, flicker 1.99, of which the pair 1.63 and the loads 1.15). A pair of
W=16 L=4 (64 um2) cut flicker but brought the open-loop phase margin to 27
degrees, and long loads (W=0.42 L=3, W=1 L=4) cut their flicker only from
0.86 to 0.69 mV while the mirror pole fell to 1.6 to 2.0 GBW. This row is
still missed and stands in signoff/pending.

2.7 gmin agreement at ss_cold
-----------------------------
bb_out at gmin 1e-15 and 1e-16 differs by 0.13 to 0.16 mV at ss_cold
(opgmin) against 0.1 mV. A change of 1 nV on vdd moves bb_out by 0.05 mV at
that operating point, and tighter tolerances make the operating point fail,
so the figure is set by where the solver stops. Near zero bias the
pseudo-resistor carries about 1e-22 A at ss_cold, and four operating points
at gmin from 1e-15 down to 1e-18 gave bb_out - inm of -0.023, +0.018, +0.020
and -0.041 mV with no trend (scratch deck without ngspice's hsa
setting). With reltol 1e-4 or tighter in
the opgmin deck the operating point at ss_cold gives up Newton and gmin
stepping and falls back to a transient operating point, which at 1e-5 lands
600 mV away from vref, so the tolerance cannot be tightened there either. It
stands in signoff/pending.

2.8 Larger input pair against the second pole
---------------------------------------------
To cut the pair's flicker noise, which sets both the noise row and the
correlated part of the trim decision noise, the pair was scaled at constant
W/L. At W=4.2 L=4.2 (twice the area) the second pole fell to 1.81 GBW at
ff_hot and at W=6 L=6 to 1.14 GBW (otaol, ff_hot), against 2.2. The pair
stays at W=3 L=3. The noise budget of 2.0 mV was set for a closed-loop gain of
30, and at the gain of 40 that the detector step forced (1.3) the same
input-referred noise gives 2.62 mV at the comparator input, or 1.97 mV scaled
to a gain of 30.

3 Comparator, trim DAC and bias
===============================

3.1 Mirrors across the kit's width bins
---------------------------------------
Legs scaled by W gave 58 nA on ib_dac instead of 36 nA, and a comparator
tail of 478 nA instead of 300 nA, because within one width bin a pfet of W=1.0
to 1.44 carries about as much as one of W=2. The legs are identical units
now, and ib_dac comes from two L=5.3 legs set by simulation.

3.2 Long narrow nfet at ss
--------------------------
An nfet of W=0.42 L=20 fails the BSIM4 parameter check at ss (negative
Pclm). The vref foot is built from three stacked W=0.5 L=16 devices.

3.3 Hysteresis from a cross-coupled load
----------------------------------------
A cross-coupled PMOS pair (ratio 1.06) gave a delay of 1.06 us, because the
released preamp node swung to vdd, and only 3.65 mV of lopsided hysteresis,
because the DAC current flowed in the loads (cmptrip, scratch). Hysteresis
now comes from a current of about 10 nA that the output steers to the
preamp side holding the present state (6.1 mV at tt).

3.4 Second stage at L=1
-----------------------
A second stage at L=1 had a gain near 40, so with hysteresis off the output
chattered near the trip and trimrange showed a false 1.45 mV step from code
27 to 28. The second-stage pfet went to L=2, and the delay rose to about
0.4 us.

3.5 Preamp gain boost
---------------------
A cross-coupled boost of 0.7 made the delay worse (0.44 us) and was removed.
A second stage widened to W=10 gained 0.03 us for 0.11 uA, so W=6 was kept.

3.6 Trim step too wide
----------------------
A 300 nA tail with a W=8 pair gave a step of 2.45 mV (slope factor near 1.6).
The tail went to 350 nA and the pair to W=12, giving about 2.1 mV.

3.7 trimrange ramp
------------------
A PULSE with zero width held the ramp at its top, and a sweep of +/-42 mV
found no crossing in 9 of 20 scratch mismatch samples. The ramp now has a
20 ns width and sweeps -67 to +73 mV.

3.8 trimrange sweep off centre
------------------------------
The sweep was centred on vref and vthr from the operating point, but the
inverting stage doubles the OTA's offset onto bb_out. In mismatch sample 6
at tt (``signoff run signoff/wurx.toml`` on commit 0e9aab3) bb_out - vthr
swept -92 to +47 mV instead of -67 to +73 mV, and codes 29 to 31, whose
trips lie near +50 mV, gave no crossing, so the run gave no widest step. A
second operating point now moves the source by bb_out - vthr itself. The
same sample then gave every code (widest step 3.19 mV), and the nominal
run at tt moved by 0.03 mV in range and 0.1 mV in widest step.

4 Trim search
=============

4.1 Fifteen samples a bit
-------------------------
With 15 samples a bit and 2 mV of white noise at the comparator input, 6.6 %
of 1000 searches ended above 1.5 mV (sarbench with SAMPLES = 15, scratch
build). SAMPLES went to 255, which brings the white-noise decision error to
0.2 mV rms.

4.2 Correlated noise through the search
---------------------------------------
With the cal-state noise of bbnoise at tt (2.59 mV, white 1.81 mV, 1/f
corner 8.2 kHz) split into a part averaged within a bit (2.19 mV) and a
part of 0.62 mV that changes only between bits, 7.5 % of 1000 searches end
above 1.5 mV against 1 % (sarbench, make sarbench). The 1/f part between one
bit and one search is not averaged by more samples, and half the widest step
(1.26 mV at tt) leaves only 0.24 mV for it. The row trim_decision stands in
signoff/pending.

4.3 Carrier stored at the Cf release
-------------------------------------
trim_sar dropped cal after the last bit and opened Cf 20 clocks later. A
carrier present in those 20 clocks reached det_out while Cf was still
shorted, so Cin stored the detector's step as the reference. After the
release bb_out sat about 115 mV under its baseline whenever the carrier was
off, a one only brought it back to vref, under the trip of code 3, and
every bit read as a zero until the pseudo-resistor moved the reference
(about 5 s at tt by the small-signal corner). ``make search-record`` found
it on the model at every corner with the carrier on through the sequence,
and at tt in 5 of the 12 phases of a keyed carrier. The transistors at tt
agreed (carrierseq in design/records.toml, core extracted): the frame after
the release read 000000000000 and bb_out sat 115.7 mV under vref with the
carrier off, against 116.4 mV in the model. The trim code was not touched
(14 with and without the carrier). Cf is now opened while cal still shorts
rf_in, and cal falls with the removal of the extra compensation 2 clocks
later, 20 clocks before done, so the kick of the cal edge on vref decays
before the host listens. The sequence keeps its length (3.545 ms).

5 Settle phase
==============

5.1 Switch drivers on the reference
-----------------------------------
The first slow drivers of the settle switches were starved inverters whose
current limiters took their gates from ibias and vref. Each edge coupled
into those nodes through the limiters' gates, so the reference moved while
the switches opened, and the held nodes froze a disturbed vgb_raw and
ib_det. A scratch deck of the release steps (settle state from its
operating point, each switch released in turn) gave kicks of -93 uV on vgb
and -200 uV on the mirror gate, and a Cf release step of -6.3 mV on bb_out
at tt (-3.0 and -3.2 mV at ss_cold and ff_hot). The limiters now take their
gates from a branch of their own (nslow, pslow) with MIM decoupling, which
brought the same figures to -10.7 uV, -31 uV and +0.94 mV.

5.2 Dummies and the complementary switch
----------------------------------------
With equal widths (W=0.42) the Cf switch left +0.78 to +0.98 mV on bb_out
over the three corners, because the nfet couples about 3.3 times more
overlap charge per um than the pfet in these bins. Pfet widths of 0.64,
0.84, 1.26 and 1.5 um gave +0.73, +0.55, +0.17 and -0.04 mV at tt (same
scratch deck), and 1.4 um was kept. The vgb dummy at W=0.42 left -10.7 uV
on vgb, against the 3 uV that bb_out allows, and at W=0.84 at most 2.6 uV.
The mirror-gate dummy at W=0.42, 0.64 and 0.74 left -31, -9 and +0.8 uV at
tt, and at W=0.74 -6.3 uV at ss_cold and +25 uV at ff_hot. The ff_hot kick
decays through the pseudo-resistor in about 0.4 ms, so the search waits
2 ms (SETTLE = 200 clocks) after the bias release, and the powerup bench
shows residuals of at most 0.05 mV referred to bb_out at the Cf release.

5.3 Wells of the Cf switch
--------------------------
Three placements of the switch's wells were tried, judged on the
pseudo-resistor row (pseudor, at most 10 pA at 200 mV) and on the baseline
drift after release (drift, at most 0.3 mV over 50 ms).

1. Wells on bb_out, each device with its own inm diffusion: 18.7 pA at
   ff_hot, since the pfet's inm junction conducts beside the
   pseudo-resistor's when inm is above bb_out and the nfet's when it is
   below.
2. Wells on vref, which inm follows within the OTA offset: 9.3 pA, but the
   inm junctions then conduct to vref, about three times as well as the
   pseudo-resistor's own junction conducts to bb_out near zero bias. The
   baseline settles to vref plus about four times the OTA offset instead
   of one: bb_out moved 1.02 mV in 50 ms at ff_hot, and the receive-state
   operating point sat 3.7 mV from inm at tt and ss_cold.
3. Wells on bb_out, the pfet sharing its inm diffusion with the
   pseudo-resistor: drift 0.13 mV at ff_hot and 0.016 mV at tt, but
   13.3 pA at 200 mV at ff_hot from the nfet's junction while bb_out is
   above inm.

The third is kept, and the row pseudo_resistor stands in signoff/pending.
At 150 mV the nfet's junction carries about 4 pA at ff_hot, which the
decode margins of section 3 of the design review already include.

5.4 Margin of the 15 mV pattern
-------------------------------
Judged against the .noise sigma of 2.63 mV at tt, threshold code 2
(22 mV) left the 15 mV ones 1.7 mV above the upper trip in the first build,
under one sigma. Code 1 at 11 mV with hysteresis gave 4.67 sigma to the
ones and 2.74 sigma to the zeros (chain at tt, 15 mV). Tap 1 was moved to
13.5 mV, the middle of the eye, and the 15 mV range runs without
hysteresis, since a bit sampled at its centre must cross the far trip
point when hysteresis is on: 4.69 and 4.57 sigma (schematic). On the
extracted core, with the trip ramp starting from zero amplitude, the trips
read on the ramp carry the comparator delay at a steeper slope, and the
zeros fell to 4.38 sigma. Without hysteresis the rising and falling trips
are one point, so the deck now takes their mean, which cancels the delay:
5.01 and 4.92 sigma.

5.5 Operating point of the receive-state noise run
--------------------------------------------------
The margins in sigma take the .noise estimate of the receive state from a
separate ngspice run, whose operating point ngspice finds only by falling
back to a transient operating point, since Cf is open and inm is held by the
pseudo-resistor alone. On the schematic at ss_cold (``make schematic`` on
commit 0e9aab3) that point had bb_out at 0.13 V, 650 mV below inm, and gave
1.23 mV of noise and a margin of 29.5 sigma, against 2.55 mV on the
extracted core. The noise run now first finds the follower state's
operating point (settle pins high), whose bb_out and inm become the
.nodeset of the receive state, and fails unless bb_out lies within 10 mV of
inm. The same run then gave 2.52 mV and 14.4 sigma, and the other chain runs
of that commit kept their figures.

6 Corner crossings
==================

The rows below were missed by ``make crossings`` on commit 0e9aab3 (doc/results/crossings.rst).
Those of 6.1 and 6.2 are not mended and stand in signoff/pending, while the
OTA of 6.3 was resized until its row held at every corner and crossing.

6.1 gmin agreement at the cold crossings
----------------------------------------
bb_out at gmin 1e-15 and 1e-16 differed by 0.146 mV at ff_cold_hv and
0.138 mV at ss_passlow against 0.1 mV, while the three corners of the
specification gave 0.045 mV at most (ss_cold). Both are cold corners, where
the pseudo-resistor carries about 1e-22 A near zero bias and the figure is
set by where the solver stops, as in 2.7. No change to the circuit was
tried.

The same deck at tighter tolerances shows that the figure belongs to the
solver (``signoff sim design/crossings.toml opgmin --corner
ff_cold_hv,ss_passlow``, then its decks with the options below, on the
files of this revision). inm moves by 0.0006 and 0.0002 mV between the two
gmin values, while bb_out, which the OTA sets at an open-loop gain of about
50 dB, moves by 0.146 and 0.138 mV, a small part of the 0.76 mV within which
ngspice accepts a node at reltol 1e-3. At reltol 1e-4 and vntol 1e-7 and
tighter the operating point gives up Newton and gmin stepping at both
crossings and falls back to a transient operating point, which puts the
baseline 71 to 98 mV from vref (1.67 and 0.67 mV at reltol 1e-3), so no
tighter figure exists for this operating point. In silicon the node is set
by the charge that the settle sequence leaves on Cf, which the drift row
follows over 50 ms.

6.2 Pseudo-resistor at the hot crossings
----------------------------------------
13.3 pA at 200 mV at ss_hot_lv, ff_hot_lv and ff_passhigh against 10 pA,
the same figure and cause as at ff_hot (5.3): the nfet of the Cf switch
conducts from inm to its well on bb_out at 70 C whatever the process.

6.3 OTA second pole at ss_passlow
---------------------------------
The second pole fell to 2.03 GBW at ss_passlow (ss transistors, 1.62 V,
0 C, capacitors low) against 2.2, with 58.8 degrees of open-loop phase
margin into 0.25 pF. The low MIM corner cuts Cc and so raises the GBW to
5.9 MHz, while the load of the bench, an ideal capacitor, does not move. The
baseband loop at the same corner kept 109.8 degrees and the settle-state loop
81.8 degrees, so the receiver stayed stable there.

Read from the phase at GBW, the ratio is set by more than gm2 over the
output load. Part of the lag comes from the charge of the input pair, which
falls as Cc grows against the pair's gate area, and part from the load
mirror. Cc alone cannot be raised by much, because the extracted core's GBW
at ss_cold (coreol, 4.24 MHz) stands only 6 % above its 4.0 MHz row, and gm1
cannot be raised without gm2, because gm2/gm1 was 10.87 at ff_hot_lv.

Each attempt was a change of cells/ota.spice run with ``signoff sim
design/crossings.toml otaol --corner ss_passlow,ff_hot_lv --samples 0 -j 2
--schematic`` (ss_cold added for the last two). The figures
at ss_passlow are listed below, with the OTA current at that corner (3.79 uA
before) and the reason each was not kept.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Change
     - p2/GBW
     - GBW (MHz)
     - OTA (uA)
     - Not kept because
   * - 74 sink units, Xdrv W=51
     - 2.13
     - 5.87
     - 4.26
     - under 2.2
   * - Xdrv W=36
     - 2.07
     - 5.99
     - 3.79
     - under 2.2, offset -2.42 mV
   * - Cc 8.2 um square
     - 2.27
     - 5.39
     - 3.79
     - GBW 8 % lower, about 3.9 MHz extracted
   * - loads W=3
     - 2.18
     - 5.86
     - 3.79
     - under 2.2, a0 3.1 dB lower at ff_hot_lv
   * - loads W=4
     - 2.10
     - 5.87
     - 3.79
     - under 2.2
   * - pair W=2.5 L=3.6
     - 2.10
     - 5.64
     - 3.79
     - under 2.2
   * - pair W=4.5 L=2
     - 1.92
     - 6.25
     - 3.80
     - under 2.2, gm2/gm1 10.27 at ff_hot_lv
   * - pair W=4.5 L=2, 72 sinks, Cc 8.2
     - 2.22
     - 5.74
     - 4.16
     - under the 2.3 aim
   * - 10 tails, 72 sinks, Xdrv W=50, Cc 8.2
     - 2.24
     - 5.87
     - 4.20
     - under the 2.3 aim
   * - loads W=4, 72 sinks, Xdrv W=50, Cc 8.0
     - 2.30
     - 5.61
     - 4.16
     - GBW 4.5 % lower, about 4.05 MHz
       extracted
   * - loads W=4, 10 tails, 70 sinks, Xdrv W=48.5, Cc 8.2
     - 2.29
     - 5.87
     - 4.10
     - under the 2.3 aim
   * - loads W=4, 10 tails, 72 sinks, Xdrv W=50, Cc 8.2
     - 2.31
     - 5.86
     - 4.20
     - 2.38 with Xdrv at W=48 instead

A pair of W=2 L=3 reached 2.36, but its 6 um2 of gate raises the flicker of
the pair, which already sets the pending noise row (2.6), so it was not
kept. The kept sizing has loads of W=4, a tail of 10 units, a sink of 72
units, Xdrv at W=48 (three islands of 16 um) and Cc of 8.3 um square. It
gives 2.38 GBW at ss_passlow and at least 2.76 everywhere else, with gm2/gm1
of 10.99 to 11.67 and an extracted GBW of 4.15 MHz at ss_cold (signoff run
signoff/core.toml). The OTA draws 0.41 uA more at tt, and the biascur bench
reads 5.94 uA against 5.53 uA before.

7 Input range
=============

7.1 Zeros after strong ones
---------------------------
The input range was aimed at ten times 30 mV. ``make range`` on commit
0e9aab3 (doc/results/range.rst) lost one bit at ss_cold at 60 mV: the lone
zero between the first two ones read as a one. The ones drive bb_out to
about 440 mV above vthr, near the top of the OTA's swing, and after the
carrier stops bb_out falls back through the closed loop (about 1 us) and
the comparator follows with its delay (1.1 us for a falling edge at
ss_cold, cmptrip). data fell 5.32 us into the zero, after the bit centre at
5 us; at tt it fell at 4.58 us and at ff_hot at 3.38 us, so the lone zero
at 60 mV has under half a microsecond to spare at tt. From 100 mV on, the
carrier's end kicks bb_out 500 to 800 mV below vthr and data falls within
1.7 us, and every run from 100 to 500 mV decoded at every corner. The
sweep's rule (zero bit errors up to the amplitude) therefore rates the
input only to 30 mV, set by ss_cold. The margins in sigma do not show
this, as they weigh amplitude at the bit centre and not the time at which
data changes; above 60 mV they are understated besides, since the trips
are read on a steep ramp (doc/results/range.rst, section 2). No change was
tried; the levers are a clamp on the upward swing of bb_out, so that a one
ends closer to the trip points, and a faster recovery of the baseband. The
input range stands in signoff/pending.

8 Sign-off runs
===============

8.1 Figures near zero read as unit slips
----------------------------------------
In a scratch run of powerup at tt with steps of up to 2 us (8.2), the vgb
residual came to 0.0013 mV against its row's 0.1 mV, and ``signoff sim``
reported the row as not measured: a figure that far under its limit looks
as if it had been printed without its unit's prefix. The figure was right
(0.0036 mV with the usual step). A trimmed offset lands that close to zero
in a few percent of samples, so any of the 20 trim samples could have failed
the same way. Every bench whose figures can fall near zero now lists them in
as_printed (signoff/wurx.toml).

8.2 CI time
-----------
.ci/run is aimed at 30 minutes on 8 cores. On a clean clone of 6a80a4b it
took 41.2 minutes on a loaded machine, on a clean clone of e1f4cc3 34.1
minutes on an idle one, and the landing run of e1f4cc3 took 31.0 minutes
(1862 s). The 20 trim samples take over half of the CPU time: each is a
3.9 ms transient of the whole receiver with the extracted core at reltol
1e-4, of which the two carrier ramps that find the trip points take 57 % of
the time points, the settle phase 22 % and the search 16 % (a scratch run of
sample 20, 39,828 points, 244 s of CPU on one thread). The ramps cannot be
cut short, because the rising trip of a sample at the edge of the range comes
at 26 mV of the 30 mV ramp before trim and at 20 mV of the 24 mV ramp after
it (samples 1 and 20 of ``signoff run signoff/wurx.toml`` on the files of
0e9aab3, which also gives the figures before the change below).

Steps of up to 2 us (against 0.5 us) in trim, chain, chainon, powerup and
recover (scratch runs through ``signoff sim``) cut the time points of a trim sample by 11 % and its CPU time by
14 %, and powerup at tt ran in 271 s against 329 s. The figures moved by
more than the solver's own spread, though: the offset after trim of sample 1
went from 0.146 to 0.321 mV, the offset before trim of sample 2 from 0.74 to
0.89 mV, and the cal step of recover at ss_cold from 0.175 to 0.132 mV. The
nodes held by pseudo-resistors drift with the solver's error, as in 1.8, so
the longer step was not kept. With the model bench, the flow and two more
planted faults added, .ci/run on a clean clone of d8fe14a took 32.0
minutes (it failed in the flow, 8.3) and on 6aa7db8 35.6 minutes, with one
transistor run of the model records beside it at the lowest priority and
three more over its last five minutes. The row stands in signoff/pending.

8.3 The flow under make -j
--------------------------
In the first .ci/run of d8fe14a, sarflow stopped at once with "No rule to
make target 2_1_floorplan.sdc": ``make test`` runs the sign-off under
``make -j 2``, and the stock flow's make inherited the jobserver through
MAKEFLAGS and asked for that file before the step that writes it. Run by
hand or by ``signoff sim`` the flow had passed. sarflow now starts the
flow's make without the calling make's variables, and ``make -j 2 sarflow``
routes the logic as before.

8.4 A voided transistor run read as a result
--------------------------------------------
The transistor run of ``make search-record`` keeps the 30 mV carrier on
until two bits before the pattern, past the Cf release and done. Its short
steps meet the release edge at 3.575 ms, where ngspice reports "time
reversal in Icarus Shim VPI" from d_cosim, and signoff sim voids the run.
scripts/model_records.py read the figures from the run's log without
looking at that verdict, so doc/results/model_search.rst gives transistor
figures from a voided run (seen in the same deck run on the files of
6d75d9b and of 6aa7db8). A carrier that stops before done would have
avoided the error but is another case, so the case was kept as it is meant:
the carrier stays on through the Cf release and done. The script now reads
signoff sim's own line for the run and fails on any verdict other than
figures (tests/test_records.py). The step back behind the logic that the
shim reports was then found and cured at its cause (8.5). The same deck
ran without the error once more on the files of f7edb86, still at 1 ps, and
on this revision at 10 ns. A first run of this
revision was voided only because the new latency measure t_data was not yet
in the bench's may_fail; with it the record's transistor run stands, as
doc/results/model_search.rst gives it.

8.5 Steps back behind the logic
-------------------------------
With the adaptive mode, trim_sar switches the level samplers at every clock
edge after done. Under a strong carrier, whose cycles set steps of a few
nanoseconds, ngspice rejected the step at such an edge after Icarus had run
to it and stepped back by 0.94 to 0.96 ns, and d_cosim's Icarus shim reported
each as "time reversal", which voids the run: 32 errors in the burst bench at
tt (four ones at 500 mV, then a 20 mV frame), and 2 and 126 in the adaptive
bench at 20 and 500 mV (``signoff sim signoff/wurx.toml burst adaptive
--corner tt``). The shim allows a step back of up to one tick of the logic's
time precision, then 1 ps. A d_cosim delay of 0 in place of 1 ns gave as many
errors (scratch deck with a short sequence, 29 against 32), and a precision
of 1 ns or 10 ns none. trim_sar now has a precision of 10 ns, ten times the
step back seen, which the 100 kHz logic cannot tell from 1 ps.

8.6 CI time with the adaptive mode
----------------------------------
The adaptive mode adds a leaf of 58 transistors and 39 MIM capacitors and
eight kit buffers to every run of the receiver, and the OTA gained seven sink
units (6.3). A trim sample
took 6.2 minutes of one core against 4.4 before (3 samples, ``signoff sim
signoff/wurx.toml trim --corner tt --samples 3``), and a chain run at tt
6.5 minutes. Where the time steps go was read from the time vector of one
trim sample (old circuit, 39,926 points, 257 s): the two carrier ramps,
which take 180 us of the 3.9 ms, hold 57 % of the points at 8 to 13 ns a
step, 34 % of all steps are rejected, and the silent 3.5 ms of settle and
search hold the rest at about 220 ns, where every 20 ns clock edge restarts
the step. No phase without a carrier was set by the 13.56 MHz source. Four
cuts were tried, each against the spread that a change of reltol from 1e-4
to 0.8e-4 gives the same figures, which is how far they can be trusted:

1. drift: the host clock stops at tp, after done, since trim_sar only holds
   its outputs from then on (clock_pulses in host.inc). At tt and ff_hot a
   run took 2.9 and 3.0 minutes against 17.0 and 16.1, and drift_mv went
   from 0.0355 to 0.0351 mV and from 0.1450 to 0.1519 mV. Kept.
2. trimrange at steps of up to 1 us against 0.2 us: 20 s against 65 s a run,
   but trip16_mv moved from 4.14 to 3.76 mV and the widest step from 2.64
   to 3.21 mV at tt, since the trip is read where data crosses mid-rail.
   Not kept.
3. trim with xtrtol = 7, which keeps ngspice's trtol of 7 where XSPICE
   devices would lower it to 1: 3.9 to 4.8 minutes a sample against 6.2.
   On three samples the offset before trim moved by 0.18, 0.09 and 0.04 mV
   and the offset after trim by 0.13, 0.05 and 0.22 mV, against a spread of
   0.09, 0.18 and 0.35 mV before trim and 0.09, 0.07 and 0.05 mV after it;
   the codes stayed 17, 21 and 12. The third sample moved by more than its
   spread, so it was not kept.
4. chain with xtrtol = 7 at tt and 30 mV: 3.4 minutes against 6.5, but the
   lowest one moved from 64.2 to 68.1 mV against a spread of 0.5 mV, since
   the detector's step is integrated over the carrier's cycles. Not kept.

With cut 1 alone the row ci_time stands in signoff/pending with the time of
the last clean run.

9 Adaptive threshold mode
=========================

9.1 Divider coupling of the levels
----------------------------------
The reference R is a capacitive divider between V1 and V0. With C0 of 8
units, like C1, and Ca and Cb of about 0.4 pF, the first one's copy into V1
moved V0 by about 12 % of its step through the divider, so that after a
500 mV frame the reference sat 19.3 mV off V0 + (V1 - V0)/2, 9.0 mV at
20 mV, and V0's return pulled V1 down 2.16 mV over eight zeros (levels at
tt). C0 went to 24 units, which cuts the coupling to about 4 %: 6.8 and
0.17 mV, and 0.44 mV over eight zeros. A first trim of Ca at 5 by 5 um gave a
weight of 0.511 and 4.8 mV at 500 mV; 3.9 by 3.9 um was kept.

9.2 The clear on the reference ladder
-------------------------------------
clear_levels ties V1, V0 and R to ladder taps. In the levels bench, tying V1
to vfloor2 straight from a 450 mV level put about 0.74 pC into the ladder and
left vref 2.8 mV off 30 us later. The levels bench dumps V1 through
copy_one first and holds the clear for 55 us. Gates at L=0.5 in place of
0.15 cut the leaf's leakage at ff_hot from 104 to 1.9 nA but left V1 10 to
17 mV short after the copy at 500 mV, for a reason not found, and L=0.15 was
kept (0.1 uA at ff_hot, 1.9 nA at tt).

9.3 The re-zero after a strong burst
------------------------------------
The first re-zero held Cf shorted for 5 clocks. In the burst bench at tt
(four ones at 500 mV, then the 20 mV pattern 0.56 ms later) the pattern
decoded, but its idle zeros sat 13.0 mV below the reference, 4.92 sigma,
against 19.5 mV without the burst. A run that wrote vref, bb_out and the
levels showed the cause: at the start of the re-zero V0 stood 210 mV under
vref after the burst, and its clear into vref (about 1 pC on 5 pF) pulled
vref down 19 mV, which recovered with a time constant of about 25 us. At the
Cf release 50 us later vref was still 2.15 mV low, and its return after the
release came out as +7.9 mV on bb_out. REZERO_CLOCKS went to 20, which
leaves about 6 uV of vref's kick at the release: the idle zeros of the same
case then kept 6.3 sigma at the least (ff_hot) and 8.5 sigma at tt.

9.4 Trip points read at 500 mV
------------------------------
The margins divide the distance of each bit from its trip point by the
.noise sigma, and the trips are read where data crosses on a slow carrier
ramp after the pattern. In the adaptive mode at 500 mV that ramp reached
65 mV/us at the rising trip and -102 mV/us at the falling one, so the
comparator's delay put the trips at +47 and -62 mV and their mean at
-7.2 mV, and the idle zeros read 4.69 sigma at tt against 7.3 at 20 mV. In
the adaptive benches the trip ramp now peaks at 30 mV at most and starts
after the re-zero that follows the pattern, so that the levels start from
the floor and the slope at the trips is that of the pin-set ramp.

9.5 A host clock a quarter bit early
------------------------------------
With the host's clock 2.5 us before the bit centres (adaptshift, ``make
range``), the host reads data 2.5 us after each bit boundary. At 20 mV at tt
the data edges come 2.75 to 2.96 us after their carrier edges, so the first
ones were read before data rose: 4 bit errors and a least margin of
3.7 sigma, while 30 and 45 mV decoded with 8.3 and 8.4 sigma. The levels
are not the cause, since the idle zeros kept 8.6 sigma. The latency budget
leaves 1.5 us between the last data edge and the bit centre, so the
datasheet states that the rising clock edges must come no earlier than
1 us before the bit centres; no change was made to the design.

9.6 The 15 mV eye after the OTA's resize
----------------------------------------
With the resized OTA (6.3) and the level samplers, the 15 mV pattern at tt
and code 1 kept 4.592 sigma on the extracted core but 4.484 sigma on the
schematic against 4.5 (chain, ``make schematic`` in the .ci/run of commit
9671488, which stopped there). Its zeros were the worse side: the ones sat
14.2 mV above the trip and the zeros 11.7 mV below it, since the
comparator's trim residual at tt had moved to -0.9 mV. Tap 1 moved from 13.5
to 14.4 mV, with Xr2 shortened by the same 9 um so that tap 2 and the floor
of the adaptive mode stay where they were: 4.832 sigma on the schematic and
4.766 on the extracted core (chain at tt and 15 mV, scratch runs through
``signoff sim`` on the files of commit 7d7cf36).

9.7 gmin agreement at ss_cold after the resize
----------------------------------------------
In the .ci/run of commit 7d7cf36 bb_out at gmin 1e-15 and 1e-16 differed by
0.414 mV at ss_cold against 0.1 mV (opgmin), after 0.045 mV before the OTA
was resized, while inm moved by 0.0008 mV. The figure is where the solver
stops on bb_out, which sits behind the OTA's open-loop gain, as at the cold
crossings (6.1): ngspice accepts bb_out within about 0.8 mV at reltol 1e-3,
and at tighter tolerances this receive-state operating point does not
converge. The row stands in signoff/pending with that reason; the drift row
follows the same node over 50 ms in a transient.

9.8 Deck slips in the .ci/run of 7d7cf36
----------------------------------------
That run ended in failure on three slips of the project's own files, none
in a circuit. The powerup deck wrote its datasheet wave from v(xrx.vthr),
which decode.inc no longer saves since the comparator's reference became
vcmp, and ngspice stopped the run; the wave now takes vcmp, which is vthr in
the pin-set mode. The drift deck includes chain.inc, whose stop time now
adds the trip ramp's delay, without defining ramp_delay; it now sets 0. The
out_of_reach lists of the rows noise and pseudo_resistor named the attempts
in words, and signoff reads each entry as the file of a record; the records
are now doc/records/noise_attempt_1.rst to 3 and
pseudo_resistor_attempt_1.rst to 3. The same run missed gmin_bb at ss_cold
(9.7).
