==============================================================
buckwake: wake-up receiver front end on SKY130, datasheet
==============================================================

1 Description
=============

buckwake is the analog front end of a wake-up receiver on the sky130A process.
It takes a 13.56 MHz carrier, on-off keyed at 100 kb/s behind a 1 kOhm
source, and delivers the sliced data to the host's logic, which matches an
8-bit wake pattern. In the adaptive mode one pin setting serves carrier peaks
from 20 mV up, rated to 45 mV at every corner and met at 100, 200 and
500 mV (section 9.1); in the pin-set mode two
threshold pins serve 30 mV at every corner and 15 mV at tt. The receiver runs
from 1.62 V to 1.98 V between 0 C and 70 C, draws 5.96 uA while receiving at
tt (6.28 uA with its trim logic), and takes a 100 nA reference current and a
100 kHz sampling clock from the host.

The carrier is AC-coupled onto the gate of a subthreshold PMOS source
follower. A MIM hold capacitor keeps the follower's source still at the
carrier, so the follower rectifies and its output falls while the carrier is
on, by about the square of the carrier peak. A capacitive-feedback stage
(Cin of 40 units of Cf) around a two-stage Miller OTA amplifies that step, with
a pseudo-resistor across Cf setting its DC point at vref. A continuous-time
hysteresis comparator slices the amplified envelope against a threshold
vthr set by two pins, or in the adaptive mode against a level between the
averaged levels of the ones and of the zeros, and a 5-bit current DAC inside
the comparator cancels the random offset of the OTA and the comparator. A successive-approximation
search in the trim logic (trim_sar) sets that code with the input shorted,
after a settle sequence that closes switches across the three nodes held by
pseudo-resistors. Every bias current is mirrored from ibias.

The OTA, comparator and trim DAC form the drawn core. Figures marked
"extracted" come from runs in which the core is simulated from its extracted
netlist and bias, detector and baseband from their schematics. Figures marked
"schematic" come from every cell's schematic, and figures marked "model" from
the Verilog-A model.

2 Pins
======

The host sees the pins below. The supply, ground and analog pins belong to
the analog block (rx_analog), and clk, rst_n, start and done to the trim
logic.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Function
   * - vdd
     - supply
     - 1.62 V to 1.98 V
   * - vss
     - ground
     -
   * - rf_in
     - input
     - carrier from the antenna network, AC-coupled inside
   * - ibias
     - input
     - reference current, 100 nA sunk by the host
   * - clk
     - input
     - sampling clock, 100 kHz, rising edges at the bit centres
   * - rst_n
     - input
     - reset of the trim logic, active low; closes every settle switch
   * - start
     - input
     - starts the settle sequence and the trim search after reset
   * - thr1, thr0
     - input
     - threshold code (section 9)
   * - hyst_en
     - input
     - comparator hysteresis on when high
   * - adapt
     - input
     - adaptive threshold mode when high, pin-set mode when low; static,
       changed only while rst_n is low
   * - data
     - output
     - sliced data, high while the carrier is on
   * - done
     - output
     - high once the sequence has ended and the receiver is listening

The analog block and the trim logic are connected by the signals below,
which the host does not drive.

.. list-table::
   :header-rows: 1
   :widths: 18 20 62

   * - Signal
     - From, to
     - Function
   * - data (cmp)
     - analog, logic
     - comparator output, sampled by the logic through a synchroniser
   * - trim[4:0]
     - logic, analog
     - offset-trim code, 16 at reset
   * - cal
     - logic, analog
     - shorts rf_in to vss, forces threshold code 0 and hysteresis off
   * - settle_bias
     - logic, analog
     - shorts the pseudo-resistors of vgb and of the detector's mirror gate
   * - settle_cf
     - logic, analog
     - shorts Cf, so the baseband is a follower
   * - settle_cc
     - logic, analog
     - switches extra compensation into the OTA while Cf is shorted
   * - track_a, track_b
     - logic, analog
     - connect sample cap a or b to bb_out
   * - share_a_one, share_b_one
     - logic, analog
     - share the charge of cap a or b with the level of the ones (V1)
   * - share_a_zero, share_b_zero
     - logic, analog
     - share the charge of cap a or b with the level of the zeros (V0)
   * - copy_one
     - logic, analog
     - connects V1 to bb_out, so the first one after a clear is written whole
   * - clear_levels
     - logic, analog
     - ties V1, V0 and the reference to their ladder taps

3 Operating conditions
======================

The receiver is specified under the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 24

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdd
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - 0
     - 27
     - 70
     - C
   * - Reference current into ibias
     -
     - 100
     -
     - nA
   * - Sampling clock
     -
     - 100
     -
     - kHz
   * - Source impedance
     -
     - 1
     -
     - kOhm
   * - Carrier frequency
     -
     - 13.56
     -
     - MHz
   * - Data rate, on-off keying
     -
     - 100
     -
     - kb/s
   * - Carrier peak at rf_in, adaptive mode, every corner
     - 20
     -
     - 45
     - mV
   * - Carrier peak at rf_in, pin-set code 3, every corner
     - 30
     -
     - 30
     - mV
   * - Carrier peak at rf_in, pin-set code 1, tt only
     - 15
     -
     - 15
     - mV

Every figure is given at three corners. tt is 1.8 V and 27 C. ss_cold is slow
transistors, 1.62 V, 0 C, resistors and capacitors high. ff_hot is fast
transistors, 1.98 V, 70 C, resistors and capacitors low.

4 Results
=========

Each figure names the run that made it. The runs are listed below.

- run A: ``signoff run signoff/wurx.toml`` in ``.ci/run`` (``make test``) on
  a clean clone of commit 7d7cf36 with an empty HOME, core extracted, bias,
  detector, baseband and levels schematic;
- run B: ``make schematic`` (``signoff sim signoff/wurx.toml chain
  --schematic``) in the same ``make test``, every cell schematic;
- run C: ``signoff run signoff/core.toml`` in the same ``make test`` (the
  core alone: DRC, LVS, extraction and its GBW row);
- run D: ``signoff run signoff/ota.toml`` in the same ``make test``;
- run E: ``make mismatch``, 100 samples at tt, with the circuits and the trim
  benches of commit 6a80a4b (doc/results/mismatch.rst), before the OTA and
  the level samplers changed;
- run F: ``make range`` in a clean clone of commit 93456ca
  (doc/results/range.rst);
- run G: ``make crossings`` on commit 0e9aab3 (doc/results/crossings.rst),
  before the OTA changed, with the OTA's own crossings of commit 46ad8f6
  (doc/failures.rst 6.3);
- run H: ``make ber sweep search-record`` and ``make noise-record`` in a clean
  clone of commit 93456ca, on the model with the cards of its own transistor
  block runs, and its transistor runs (doc/results/model_ber.rst,
  model_sweep.rst and model_search.rst).

The records of run H and the model bench of run A come from the model; every
other figure comes from the transistors. The table below is generated from
the values of runs A to D. Min and max are taken over tt, ss_cold and ff_hot
where a run covers them, or over the mismatch samples, with the corner or
sample in parentheses.

.. include:: results/summary.rst

The step at the Cf release is read from just before the release to 10 us
after done, so it also holds the cal edge, which falls 2 clocks after the
release. The decoded pattern at tt is shown below for both carrier peaks of
the pin-set mode (run A, extracted core).

.. image:: plots/pattern_tt.png

The loop gain of the baseband stage, broken at the OTA output by a Tian probe
with its feedback network and the comparator as load, is shown below (run A,
extracted core).

.. image:: plots/loop_gain.png

The trim logic through the kit's stock OpenROAD flow on sky130hd gives the
figures below (sarflow in run A). Setup and hold are timed once at each
corner with that corner's Liberty alone and a 5 % derate on cells and
nets: ss_n40C_1v60 as the slow corner and ff_100C_1v95 as the fast one,
the kit's nearest views to the receiver's corners.

.. list-table::
   :header-rows: 1
   :widths: 50 20 15 15

   * - Parameter
     - Value
     - Unit
     - Limit
   * - Routing violations
     - 0
     -
     - 0
   * - Setup slack, slow corner
     - 2,996.3
     - ns
     - 0 min
   * - Hold slack, slow corner
     - 0.638
     - ns
     - 0 min
   * - Setup slack, fast corner
     - 2,998.9
     - ns
     - 0 min
   * - Hold slack, fast corner
     - 0.170
     - ns
     - 0 min
   * - Standard cells, without fill and tap cells
     - 367
     -
     -
   * - Cell area
     - 3,934
     - um2
     -
   * - Power in the hold state, 100 kHz clock, tt 1.8 V Liberty
     - 0.576
     - uW
     -

The logic's own bench, 1000 searches around a behavioural comparator with
offset and noise and 5,850 bits of frames in the adaptive mode, ends none of
its searches above 1.5 mV and checks the order of every output, and its
reset test in Icarus leaves no output unknown in either mode (run A). The
setup slack is large because the logic runs on the host's 100 kHz clock; the
outputs of the level sampler start on the falling edge and so get half a
period.

5 Detector
==========

The step at the comparator input grows with about the square of the carrier
peak. The transistor points below are the held ones of the chain runs at tt
(bb_out at the centre of the second of two ones against the idle bits, run
A, extracted core), and the curve is the model's law with the card of the tt
model bench (run H).

.. image:: plots/detector_step.png

The detector's own step at det_out, with the baseband as load, is listed
below (detlaw, run A, extracted core).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Carrier peak
     - ss_cold
     - tt
     - ff_hot
   * - 30 mV
     - 3.73 mV
     - 3.40 mV
     - 2.99 mV
   * - 15 mV
     - 0.95 mV
     - 0.86 mV
     - 0.76 mV

6 Supply current by block
=========================

The current of each leaf at rest at tt is listed below (biascur, run A,
extracted core), with the trim logic's from the flow's power report
(sarflow, run A). The baseband stage draws no supply current of its own,
since its OTA is part of the core, and the level samplers draw only leakage
and the charge of their switches (levels, run A).

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Block
     - Current (uA)
     - Run
   * - bias
     - 0.438
     - A
   * - detector
     - 0.547
     - A
   * - core (OTA, comparator, trim DAC)
     - 4.954
     - A
   * - level samplers, leakage at rest (0.104 uA at ff_hot)
     - 0.002
     - A (levels)
   * - analog total at rest
     - 5.940
     - A
   * - analog total while receiving, pin-set mode, 30 mV
     - 5.96
     - A (chain)
   * - analog total while receiving, adaptive mode, 20 mV
     - 5.95
     - A (adaptive)
   * - trim logic in the hold state, 100 kHz clock
     - 0.32
     - A (flow)
   * - total while receiving, pin-set mode
     - 6.28
     - A

The chain runs co-simulate the trim logic, which draws nothing from vdd
there, so the row of the specification (supply current while receiving,
10 uA at tt) holds the analog figure. The adaptive mode adds no bias
current: its switches move charge of 0.2 pF samples once a clock, under
1 nA at 100 kHz, and the current of the adaptive bench while receiving is
that of the pin-set chain within the difference of their carriers. The
logic's current is the flow's power at the typical Liberty divided by
1.8 V, and is almost all clock: the registers' clock pins and the clock tree
switch at 100 kHz while the code is held. It is over the 0.01 uA that the
budget gave the logic, and the level sequencer raised it from 0.18 to
0.32 uA. A clock gate that stops the registers in the hold state, with only
the start synchroniser clocked, would remove most of it, and is not built.
The OTA draws 0.41 uA more than in the first release, for the second pole
at the low-MIM crossing (doc/failures.rst 6.3).

7 Noise
=======

ngspice has no periodic noise analysis and its devices are silent in a
transient, so every noise figure here is a .noise estimate unless it says
otherwise. The noise at the comparator input in the receive state,
integrated to 300 kHz, is 2.63 mV rms at tt (bbnoise, run A, extracted
core), against a budget of 2.0 mV, of which vref contributes 0.24 mV. The
receive-state noise of the chain runs gives 2.63, 2.57 and 2.79 mV at tt,
ss_cold and ff_hot (run A). The margins in sigma of section 4 divide the
distance of the worst one and the worst zero from their trip points by these
figures, and the bit error records of the model inject them at bb_out,
ahead of the comparator and the level samplers.

In the adaptive mode the comparator's reference is a held node, so the
ladder's noise leaves the comparator input and the level samplers add
their own. Their kT/C noise, estimated from the leaf's capacitors at 70 C,
is 82 uV rms at the reference (77 uV at tt): 73 uV frozen on R at the
clear, 25 uV from the first one's copy on V1, and 24 and 14 uV from the
averaged samples of V1 and V0, each times the divider's weight, against a
budget of 0.5 mV. One transistor run at tt adds the noise to the transient
(``make noise-record``, run H): Gaussian steps of 128 uV rms every 1 us at the
OTA's input, sized from the .noise estimate, which the loop shapes as it
shapes the OTA's own noise and which carried 2.23 mV rms at bb_out over the
idle bits before the pattern. The 20 mV pattern in the adaptive mode decoded
with no bit error, with its least margin at 7.11 sigma (idle zeros) against
8.30 sigma in the same run without the source, and its ones at 9.26 against
8.30 sigma. Each margin of that run is one draw of the noise, read against
the .noise sigma of the noiseless state.

8 Area
======

The areas are listed below. The core is drawn and the trim logic is placed
and routed. The other leaves are estimated from the drawn areas of their
devices (transistors, MIM capacitors and resistors) with no spacing or
wiring.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Block
     - Area (um2)
     - Source
   * - core (OTA, comparator, trim DAC)
     - 9,556
     - drawn, run C
   * - trim logic
     - 3,934
     - cell area from the flow, run A
   * - bias
     - 22,544
     - estimate from devices
   * - detector
     - 6,303
     - estimate from devices
   * - baseband
     - 4,046
     - estimate from devices
   * - levels
     - 6,642
     - estimate from devices

.. image:: plots/core_layout.png
   :height: 9cm

9 Threshold modes and input range
=================================

9.1 Adaptive mode
-----------------

With adapt high the comparator's reference follows the signal, so one
setting of the pins serves every rated amplitude: thr1 and thr0 low,
hyst_en low, adapt high (static, changed only while rst_n is low). At every
rising clock edge (a bit centre) the logic decides the bit from the
comparator, and a sample capacitor that tracked bb_out through the first
half of the bit shares its charge with the level of the ones (V1) or of the
zeros (V0). The comparator compares bb_out with V0 + k (V1 - V0), k =
0.515 to 0.522 over the corners, from a capacitive divider. The levels are
running averages whose time constants are capacitor ratios in clock periods
(8.95 for V1 and 24.6 for V0 at every corner), so noise is averaged and not
held. The first one after a clear is written whole into V1, so the lone
zero that follows the wake pattern's first one is sliced at mid-swing.
Before the first one of a frame the reference sits at the floor, tap 2 of
the vthr ladder over vref. After 16 zero bits in a row that follow a one,
the logic re-zeroes the baseband and clears the levels (section 10), so
every frame starts at the floor whatever came before it, including a burst
at the top of the range. During the search the comparator's reference is
bb_out itself, so the trim nulls the comparator's own offset, and the OTA's
offset, which V0 and V1 carry alike, does not enter the slicing level. The
figures of the mode are given below (adaptive and levels benches, run A,
and burst, run A).

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 14 18

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - Unit
   * - Floor, tap 2 over vref (levels)
     - 22.02
     - 23.83
     - 19.97
     - mV
   * - Longest latency, carrier edge to data edge, 20 mV
     - 2.74
     - 2.74
     - 2.86
     - us
   * - Longest latency, carrier edge to data edge, 500 mV
     - 0.69
     - 0.75
     - 0.61
     - us
   * - Margin of the idle zeros against the floor, 20 mV
     - 8.56
     - 9.92
     - 6.38
     - sigma
   * - Least margin of the pattern, 20 mV
     - 8.35
     - 9.10
     - 6.38
     - sigma
   * - Least margin of the pattern, 500 mV
     - 8.53
     - 9.79
     - 6.35
     - sigma
   * - Idle count before a re-zero
     - 16
     - 16
     - 16
     - bits
   * - Re-zero, done low
     - 0.42
     - 0.42
     - 0.42
     - ms
   * - 20 mV pattern 0.66 ms after a 500 mV burst, least margin
     - 8.33
     - 9.15
     - 6.36
     - sigma
   * - Loss of V1 over eight zeros, from a 450 mV level (levels)
     - 0.43
     - 0.43
     - 0.41
     - mV
   * - Current of the level leaf (levels)
     - 1.85
     - 0.58
     - 104
     - nA

The input range of the mode is rated by ``make range`` (run F,
doc/results/range.rst): 20, 30 and 45 mV meet every bar (zero bit errors,
6 sigma, latency 3.5 us, no stray edge) at tt, ss_cold and ff_hot, and so do
100 and 200 mV at every corner and 300 mV at tt and ss_cold. The 60 mV runs
of that record did not finish within their 60 minutes while other runs
loaded the machine, and 300 mV at ff_hot was stopped, so the rated range is
20 to 45 mV at every corner, the longest unbroken span of the record. The
500 mV rows of CI meet every bar at every corner (run A). With the host's
clock 2.5 us early the 20 mV pattern lost 4 bits, since the host then reads
data before its latency of up to 2.96 us has passed, while 30 to 60 mV met
every bar: the rising clock edges must come no earlier than 1.5 us before
the bit centres (doc/failures.rst 9.5).

9.2 Pin-set mode
----------------

With adapt low the threshold vthr sits above vref by the tap of a
res_high_po ladder that thr1 and thr0 select, as in the first release. The
taps below are those of the model bench at tt (bias schematic, core
extracted). While cal is high the threshold is code 0 whatever the pins.

.. list-table::
   :header-rows: 1
   :widths: 10 14 14 12 50

   * - Code
     - thr1, thr0
     - vthr - vref (mV)
     - hyst_en
     - Use
   * - 0
     - 0, 0
     - 0
     -
     - trim search only
   * - 1
     - 0, 1
     - 14.4
     - low
     - carrier peak of 15 mV at tt (rows decode_15mv and margin_15mv, run A)
   * - 2
     - 1, 0
     - 22.0
     -
     - not rated, no run
   * - 3
     - 1, 1
     - 44.0
     - high
     - carrier peak of 30 mV at every corner (rows decode_30mv and margin_30mv, run A)

A fixed level serves only a narrow band: at 60 mV and code 3 a lone zero
after a one was lost at ss_cold (make range on commit 0e9aab3), because its
data edge falls late when the swing is large against the trip. The pin-set
mode is therefore rated at 30 mV at every corner and 15 mV at tt.

9.3 Long records on the model
-----------------------------

The bit error records of the model (run H, doc/results/model_ber.rst) each
take 10,220 bits of PRBS-9 after the search, with the corner's .noise sigma
injected at bb_out ahead of the level samplers and the comparator. A long
random stream is harder than the wake pattern: it keeps the carrier on half
of the time, and where the high-pass of the pseudo-resistor is fastest
(3.5 Hz at ff_hot) the whole waveform sinks over the record. The table gives
the bit errors out of 10,220.

.. list-table::
   :header-rows: 1
   :widths: 28 24 16 16 16

   * - Mode
     - Peak (mV)
     - tt
     - ss_cold
     - ff_hot
   * - adaptive
     - 20
     - 0
     - 0
     - 0
   * - adaptive
     - 30
     - 0
     - 0
     - 0
   * - adaptive
     - 500
     - 0
     - 0
     - 0
   * - pin-set, code 3
     - 30
     - 0
     - 0
     - 1
   * - pin-set, code 1
     - 15
     - 0
     - not run
     - not run

At ff_hot the zeros sink by 17 mV over the record at 20 mV and by 37 mV at
30 mV. In the adaptive mode the level of the zeros follows them; with code 3
the fixed trip does not, and a one is lost late in the record.

The amplitude sweep (``make sweep``, run H, doc/results/model_sweep.rst,
another seed) gives the bit errors out of 10,220 below. The adaptive mode
read every bit at every amplitude from 15 to 500 mV at every corner. The
pin-set codes each serve a narrow band: code 1 loses bits below 15 mV at
tt and ss_cold and below 20 mV at ff_hot, and code 3 loses bits at 25 mV at
ff_hot and at 20 mV everywhere.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Peak (mV)
     - Adaptive, tt
     - Adaptive, ss_cold
     - Adaptive, ff_hot
     - Code 1, ff_hot
     - Code 3, tt
     - Code 3, ff_hot
   * - 15
     - 0
     - 0
     - 0
     - 905
     - not run
     - not run
   * - 20
     - 0
     - 0
     - 0
     - 0
     - 572
     - 4953
   * - 25
     - not run
     - not run
     - not run
     - 0
     - 0
     - 2191
   * - 30
     - 0
     - 0
     - 0
     - 0
     - 0
     - 6
   * - 60, 150, 300, 500
     - 0
     - 0
     - 0
     - not run
     - not run
     - not run

The model's 15 mV points read clean in the adaptive mode, but the mode is
rated from 20 mV, where the transistor runs hold its margins (section 9.1).

10 Power-up, trim and recovery
==============================

After power-up, vgb, the detector's mirror gate and the baseband's inverting
node are held only by pseudo-resistors of picoamperes, so none of them
settles by itself. The host must therefore run the sequence below after every
power-up and after every overload.

1. Hold rst_n low while vdd and ibias come up. The powerup bench ramps both
   in 20 us and holds rst_n low for 500 us after the ramp. Shorter holds were
   not simulated. rst_n is released from a host register on the rising edge
   of clk, since trim_sar has no reset synchroniser of its own.
2. Pulse start high for at least one clock period (the testbenches hold it
   for 40 us).
3. Wait for done. It rises 3.545 ms after start at 100 kHz at every corner
   (chain, search_ms, run A). The receiver is listening from then on.

The phases after start are listed below, in clock periods of 10 us.

.. list-table::
   :header-rows: 1
   :widths: 45 15 40

   * - Phase
     - Clocks
     - State
   * - start synchroniser and first transition
     - about 4
     - every settle switch closed, cal high
   * - bias release
     - 25
     - settle_bias falls, vgb and mirror gate free
   * - settling of the held nodes
     - 200
     - baseband a follower, input shorted
   * - trim search, 5 bits
     - 105
     - 21 clocks a bit, majority of 19 samples
   * - Cf release to cal low
     - 2
     - settle_cf falls with rf_in still shorted
   * - cal low to done
     - 20
     - extra OTA compensation out, threshold and hysteresis back to the pins

The trim search nulls the offset of the OTA and comparator as seen at the
comparator input. While cal is high, rf_in is shorted to vss, the threshold
is code 0 and hysteresis is off, and the baseband is a follower with Cf
shorted, so bb_out sits at its receive baseline. The search starts from code
16 and decides the bits from the most significant down. Each trial bit is
applied, two clocks pass for the synchroniser, and the bit is kept when at
least 10 of the next 19 comparator samples are high. During cal a rounding
cell lowers the trip point by half a trim step and returns after cal, so the
held code trips within half a step of the null. The code is held until the
next reset, and start is ignored until then.

Cf is released while cal still shorts rf_in, so Cin stores the det_out of no
carrier even when a carrier is present during the sequence. A carrier is
then harmless at any point of it: the model with trim_sar decodes the frame
after done with the carrier on through the whole sequence at every corner
and keyed at each of twelve phases at tt (run H). The transistor run at tt
read the frame 001011001100 with the same trim code 14, but the same deck
run again on the same files shows a d_cosim error (time reversal in the
Icarus shim at 3.575 ms, where the carrier's short steps meet the Cf
release), for which signoff sim voids a run, so the transistor check stands
open in signoff/pending. When cal fell 20 clocks before the release, as it
did before, a carrier in those clocks was stored and the receiver read
every bit as a zero for seconds (doc/failures.rst 4.3).

The power-up at tt is shown below, from the supply ramp through the settle
sequence and the search to the pattern at 30 mV (the fixed powerup deck on
the files of commit 765d3f8, extracted core, section 10). The wave is sampled
every 2 us.

.. image:: plots/powerup_tt.png

The comparator's trip point at each trim code, with hysteresis off, is shown
below (trimrange, run A, extracted core).

.. image:: plots/trim_trips.png

A burst far above the rated input rails bb_out and leaves charge on Cf that
bleeds off over seconds, so later zeros can read as ones. The same sequence
recovers the receiver: rst_n low (20 us in the recover bench), then start.
After a 1 V burst the pattern at 30 mV decodes with no bit error at every
corner (recover, run A).

The powerup and drift rows gave no value in run A, from two deck slips
fixed since (doc/failures.rst 9.8). Their fixed decks, run through
``signoff sim signoff/wurx.toml powerup --corner tt,ss_cold,ff_hot`` and
``drift --corner tt,ff_hot`` on the files of commit 765d3f8, give these
figures: the pattern after a supply ramp decodes with 0 bit errors at every
corner with margins of 10.87 sigma (ff_hot) to 12.86 sigma, the Cf release
step is 0.054 to 0.269 mV (ff_hot) against 0.3 mV, the residuals of vgb and
of the mirror gate at bb_out are 0.031 and 0.043 mV at most (ss_cold)
against 0.1 mV, and bb_out moves by 0.032 mV at tt and 0.153 mV at ff_hot
over 50 ms after the sequence against 0.3 mV.

In the adaptive mode (adapt high) trim_sar also sequences the switches of
the level sampler. The settle sequence and the search are those of the
pin-set mode, with the same code for the same comparator, and clear_levels
is high from reset until done. After done the comparator is sampled once at
every rising edge of clk by a single decision flop, and the bits are taken
in turn by sample caps a and b, starting with cap a. The first one after a
clear is copied into V1 and not shared. Every later one is shared into V1,
and every zero into V0. In the pin-set mode every sampler output stays low.
The switch timing of bit k, sampled at rising edge k, is given in the table
below.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Output
     - High from
     - Low at
   * - track_X (cap of bit k)
     - falling edge before rising edge k
     - rising edge k
   * - share_X_one or share_X_zero
     - falling edge after rising edge k
     - rising edge k + 1
   * - copy_one (first one after a clear)
     - rising edge k
     - next falling edge
   * - clear_levels
     - reset, or the start of a re-zero
     - the rise of done

Each node of the sampler (cap a, cap b, V1 and V0) has at most one switch
closed at a time, and no two of its switches move on the same clock edge.
Only an asynchronous reset opens every switch and closes clear_levels at
once.

When IDLE_BITS zeros (16) follow a one, the logic runs a re-zero that
clears the charge left on Cf by a strong burst without the host's recovery
sequence. No bit is tracked after the last zero of the run, and one clock
after its share has ended, done falls and cal, settle_cf, settle_cc and
clear_levels rise. settle_cf falls after REZERO_CLOCKS (20), cal and
settle_cc follow after CC_CLOCKS (2), and done rises after RELEASE_CLOCKS
(20) more, when clear_levels falls. The re-zero takes 42 clocks (0.42 ms)
with done low. settle_bias and the trim code are left as they are. The
receiver cannot decode while done is low, because cal shorts rf_in. Cf
stays shorted for 20 clocks because the clear of the levels pulls charge
out of vref (19 mV after a 500 mV burst at tt), which has to decay before Cf
opens (doc/failures.rst 9.3). A frame that starts within the 16 zeros or
the re-zero is lost; one that starts after done has risen again decodes,
0.66 ms after a 500 mV burst in the burst bench.

11 Corner crossings
===================

Each block's shortest bench was run once outside CI at seven corners where
the ranges of process, supply and temperature cross (run G). Of 182 rows, 6
were missed: the pseudo-resistor current (13.3 pA at ss_hot_lv, ff_hot_lv
and ff_passhigh), the agreement of bb_out at two values of gmin (0.146 mV at
ff_cold_hv, 0.138 mV at ss_passlow), and the OTA's second pole (2.03 GBW at
ss_passlow, where the baseband loop keeps 109.8 deg). The OTA was resized
after that run, and its second pole now sits at 2.38 GBW at ss_passlow and at
2.76 GBW or more at the other crossings on the schematic, with gm2/gm1 of
10.99 or more (otaol at every crossing, doc/failures.rst 6.3). The gmin
figure belongs to the solver: at the cold crossings the receive-state
operating point does not converge at any reltol tighter than 1e-3
(doc/failures.rst 6.1).

12 Model
========

model/wurx.va models the receiver at the level of the envelope, for records
too long for the transistors. It is written for OpenVAF, continuous in time
and without events. Its input env is the peak amplitude of the carrier at
the source, ahead of the 1 kOhm, not the carrier itself. The detector step
follows the law of the follower, hold (UT / kappa) ln I0(kappa coupling env
/ UT), with UT = kT/q at the simulator's temperature, and reaches det_out
through one pole (tau_det). The baseband is the closed-loop gain with the
high-pass corner of the pseudo-resistor and two low-pass poles of the loop.
The comparator compares bb_out plus the noise pin with vref + vthr tap +
offset + (code - 16) lsb, on a regenerative node whose tanh target carries
the hysteresis, with a pole that gives the delay. cal removes the
hysteresis and the threshold tap as in the receiver, moves the rounding
cell of the DAC (cal_shift), and scales the detector step by cal_leak, the
part of the carrier that the cal short on rf_in lets through.

While settle_cf is high, Cf is shorted: bb_out stays at vref + baseline
whatever det_out does, and the reference of the high-pass (Cin) follows
det_out. When settle_cf falls, the det_out of that moment is held as the
reference and relaxes with f_hp from then on. A carrier present at the
release is therefore stored, as in the receiver, unless cal still shorts
the input then, as trim_sar now ensures (doc/failures.rst 4.3). settle_bias is no pin of the model, because
reset and the sequence hold cal high from before settle_bias falls until
after the search, so no carrier reaches the detector while the bias
switches move.

With adapt high the model carries the adaptive mode of the levels leaf.
The noise pin is added to bb_out ahead of the two sample capacitors and of
the comparator, so noise reaches the levels as in silicon. The sample
capacitors, V1, V0 and the divider tap R are nodes of the model, and every
switch is a conductance between two of them that its pin turns on, so a
share is a charge share and the copy writes V1 whole. C1 and C0 are
ratio_one and ratio_zero times C_sample, and R follows V0 + divider_k
(V1 - V0) through a capacitive divider too small to load the levels,
because the ratios are taken with the leaf's own divider load included.
clear_levels ties V1 to vref + vfloor2, V0 to vref and R to vref + vfloor.
The comparator's reference is vref plus the threshold tap in the pin-set
mode, R in the adaptive mode, and bb_out itself while cal is high, so the
search nulls the comparator's own offset there. The count of zeros before a
re-zero is IDLE_BITS of trim_sar, which runs in Icarus, and is no
parameter. The loop's drive is held within headroom (0.2 V, a design
value) of either rail, so bb_out stops at a rail at the top of the range.

The pins are listed below. Every voltage is taken against vss.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - logic levels in and out
   * - env
     - in
     - carrier peak amplitude at the source, V
   * - data
     - out
     - sliced data, 0 or vdd
   * - bb_out
     - out
     - comparator input (baseband output)
   * - trim4 to trim0
     - in
     - trim code, 16 is the centre
   * - cal
     - in
     - search state: carrier scaled by cal_leak, no hysteresis, threshold code 0
   * - settle_cf
     - in
     - Cf shorted: follower, high-pass reference follows det_out
   * - hyst_en
     - in
     - hysteresis enable
   * - thr1, thr0
     - in
     - threshold code
   * - noise
     - in
     - voltage added to bb_out ahead of the level samplers and the comparator
   * - adapt
     - in
     - adaptive mode: the reference is R, or bb_out while cal is high
   * - track_a, track_b
     - in
     - sample capacitor a or b tracks bb_out
   * - share_a_one, share_b_one
     - in
     - sample capacitor a or b shares its charge with V1
   * - share_a_zero, share_b_zero
     - in
     - sample capacitor a or b shares its charge with V0
   * - copy_one
     - in
     - V1 tied to bb_out (the first one after a clear)
   * - clear_levels
     - in
     - V1 to vref + vfloor2, V0 to vref, R to vref + vfloor


Every parameter is set at each corner by the model bench (benches/model.py,
bench model of signoff/wurx.toml), from block runs at that corner, and the
bench writes the card wurx.model beside its log. The runs are: operating
(the receiver's operating point and a replica of the follower at two
currents 2:1 apart), law_15mv and law_60mv (the whole receiver with a 15 and
a 60 mV burst, det_out loaded by the baseband), baseband (bias, baseband and
core, AC from det_out), comparator (bias and core, slow ramps at bb_out at
trim codes 0, 16 and 31, with hysteresis, without and in cal), delay
(steps 10 mV beyond the trips), step_transistors and cal_leak (the whole
receiver with a 30 mV burst, cal low and cal high), and levels (bias and the
levels leaf in the adaptive mode with its controls driven directly: a
clear, a sample shared into V1, the copy of a one and a sample shared into
V0, with bb_out 0.3 V above vref). The table gives each parameter with the
run that sets it and its values from the model bench at three corners, run
by record-corners of ``make ber sweep search-record`` in a clean clone of
commit 93456ca (run H: ``signoff sim signoff/wurx.toml model --corner
tt,ss_cold,ff_hot -j 2``, core extracted, bias, detector, baseband and
levels schematic).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Run
     - tt
     - ss_cold
     - ff_hot
   * - vref (V)
     - baseband, operating point
     - 0.7611
     - 0.7966
     - 0.7215
   * - coupling
     - law, gate amplitude over source amplitude
     - 0.958
     - 0.963
     - 0.951
   * - kappa
     - operating, replica
     - 0.448
     - 0.441
     - 0.470
   * - hold
     - law, det_out step over the law
     - 0.946
     - 0.953
     - 0.923
   * - tau_det (us)
     - law, 63 % of the det_out step
     - 0.374
     - 0.395
     - 0.349
   * - gain (V/V)
     - baseband, mid-band
     - 34.42
     - 35.55
     - 32.32
   * - f_hp (Hz)
     - baseband, lower -3 dB
     - 0.037
     - 0.0046
     - 3.52
   * - f_lp1 (kHz)
     - baseband, upper -3 dB and its phase
     - 142.0
     - 130.6
     - 150.0
   * - f_lp2 (MHz)
     - baseband, upper -3 dB and its phase
     - 1.90
     - 1.99
     - 1.80
   * - baseline (mV)
     - baseband, bb_out - vref
     - -0.62
     - -1.14
     - 1.43
   * - thr_tap1, 2, 3 (mV)
     - comparator, operating point
     - 13.49, 22.01, 44.03
     - 14.60, 23.83, 47.65
     - 12.24, 19.97, 39.94
   * - offset (mV)
     - comparator, code 16, hysteresis off
     - 4.06
     - 1.88
     - 6.53
   * - hyst (mV)
     - comparator, width on less width off
     - 5.12
     - 4.62
     - 5.82
   * - delay (us)
     - delay, mean of both edges
     - 1.12
     - 1.02
     - 1.24
   * - lsb (mV)
     - comparator, codes 0 and 31
     - 2.226
     - 2.040
     - 2.550
   * - cal_shift (mV)
     - comparator, cal less hysteresis off
     - -1.13
     - -1.06
     - -1.30
   * - cal_leak
     - cal_leak over step_transistors, det_out steps at 30 mV
     - 0.00140
     - 0.00170
     - 0.00157
   * - divider_k
     - levels, R step over V1 step at the copy
     - 0.519
     - 0.521
     - 0.515
   * - ratio_one
     - levels, V1 step at a share
     - 8.95
     - 8.95
     - 8.97
   * - ratio_zero
     - levels, V0 step at a share
     - 24.64
     - 24.65
     - 24.67
   * - vfloor (mV)
     - levels, vfloor - vref while cleared
     - 22.02
     - 23.83
     - 19.97
   * - vfloor2 (mV)
     - levels, vfloor2 - vref while cleared
     - 44.03
     - 47.66
     - 39.94


thr_tap0 is below 3 nV at every corner. The gain is 34.4 at tt against the
ratio Cin / Cf of 40. With cal high the 30 mV carrier moves det_out by
4.6 uV at tt (6.2 uV at ss_cold, 4.6 uV at ff_hot), and the law at the
gate amplitude left by the cal short (1.06 mV at tt) gives 4.6 uV, so the
step is resolved although it is small. Stored at the release it is 0.16 mV
at bb_out at tt. The bench then gives the whole receiver and the model
the same 30 mV carrier step and compares bb_out against its baseline, 9 us
after the step and averaged over 14 carrier periods (row model_step, 10 % at
tt). The results below are from the same three runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Model
     - Error
   * - tt
     - 116.39 mV
     - 114.75 mV
     - 1.41 %
   * - ss_cold
     - 131.62 mV
     - 129.83 mV
     - 1.36 %
   * - ff_hot
     - 96.31 mV
     - 95.07 mV
     - 1.28 %


The bench takes about 4 minutes at tt on one core. Its own row
baseband_gain holds the extracted gain between 30 and 50 at tt, and the
planted fault tests/faults/feedback_cap_length.patch, which doubles Cf,
brings it to 18.7 there.

The averaging ratios are those of the capacitor units (8 and 24) plus the
divider's load, so they hold within 0.3 % over the corners, while the floor
taps follow the vthr ladder. The model's V0 does not move with a copy into
V1, whereas the leaf's V0 rises by about 4 % of that step through the
divider. divider_k is taken with that coupling included, so R moves as in
the leaf. The numerical parameters c_sample (0.21 pF), t_switch (20 ns) and
t_hold (10 s) set only the switch currents and give the operating point a
solution while every switch is open.

The records too long for the transistors run on this model with trim_sar
in Icarus, from the Makefile's section model records: ``make ber`` (10,220
bits of PRBS-9 in the pin-set mode at 30 mV at every corner and at 15 mV at
tt, and in the adaptive mode at 20, 30 and 500 mV at every corner, with the
receive-state .noise sigma injected at the noise pin), ``make sweep`` (5 to
30 mV at threshold codes 1 and 3, and 15 to 500 mV in the adaptive mode),
``make search-record`` (the carrier through the whole settle sequence and
search, with one transistor run of the same case at tt) and `make
model-step`` (the model's step at tt for the datasheet plot), or ``make
records` for all four. Each writes its table,
with the commit and the command that made it, into
doc/results/model_ber.rst, model_sweep.rst and model_search.rst.

The logic reads cmp only from 0.3 us before to 0.2 us after each rising
clock edge, because every edge of data is an event for Icarus, which cannot
step back when ngspice rejects a time step. ngspice does step back behind
Icarus in the model runs, about 1,700 times in each record, and
doc/results/model_ber.rst counts them and how many fell within a window of
cmp. An adaptive run of 10,220 bits takes about 1 minute on one core.

The search record shows that a carrier present when Cf is released is
stored: the wake pattern that follows is then lost (5 bit errors of 5 ones
at tt in the transistor run and in the model), and the model's high-pass
takes seconds at tt to recover. A carrier through the search alone leaves
the trim code unchanged.

13 Limits not met
=================

The rows below are not met. Each is given with its best figure and run.

.. list-table::
   :header-rows: 1
   :widths: 40 20 25 15

   * - Row
     - Limit
     - Best figure
     - Run
   * - Noise at the comparator input, .noise estimate, tt (out of reach)
     - 2.0 mV
     - 2.63 mV
     - A
   * - Pseudo-resistor current at 200 mV, ff_hot (out of reach)
     - 10 pA
     - 13.3 pA
     - A
   * - Bit errors at 5 mV peak, tt (stretch)
     - 0
     - 5
     - A
   * - Supply current while receiving, tt (stretch)
     - 5 uA
     - 5.96 uA
     - A
   * - Crossings (section 11)
     - as the rows
     - pseudo-resistor (3 rows) and gmin of bb_out (2 rows)
     - G
   * - CI time, .ci/run on 8 cores
     - 30 minutes
     - 78.1 minutes, with record runs beside it
     - A
