==========================
Design attempts that missed
==========================

Each entry is a design attempt that missed a limit or a target, with its
cause and the fix that followed. Figures are schematic simulations at the
corner named, from ``signoff sim`` runs of the bench named, unless the entry
says that a scratch deck was used.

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
40 (see 2.5).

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
With gm2 of at least ten times gm1, gm1 is held near 3.6 uS, so Cc became
0.133 pF and GBW 3.3 to 3.7 MHz (otaol). The closed-loop crossover is still
133 to 149 kHz (loop), a time constant of 1.07 to 1.2 us, because the
impedance of det_out raises the feedback factor.

2.5 Noise at the comparator input
---------------------------------
bbnoise gave 3.20 mV rms at tt against a budget of 2.0 mV (a .noise
estimate): OTA 2.27 mV (thermal 1.40, flicker 1.78), bias cell 1.65 mV (vgb
follower 1.22, ib_det sink 1.02), detector 1.50 mV (ib_det diode 1.24,
follower 0.75). Load degeneration of 300 kOhm cut the OTA share to 1.86 mV
for 2.4 degrees of phase margin and was not kept.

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
