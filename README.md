# buckwake: wake-up receiver front end on SKY130

buckwake is the analog front end of a wake-up receiver for a wearable patch
monitor, on SkyWater's sky130A process. It turns a 13.56 MHz on-off-keyed
carrier of 30 mV peak, behind a 1 kOhm source, into sliced 100 kb/s data, so
that the host's logic can match an 8-bit wake pattern. It runs from 1.62 V to
1.98 V between 0 C and 70 C, takes a 100 nA reference current and a 100 kHz
sampling clock from the host, and draws about 5.5 uA while receiving.

Every block is a hand-written transistor netlist. The core (OTA, comparator
and trim DAC) is drawn by layout/core.py and simulated from its extracted
netlist; bias, detector and baseband are simulated as schematics with
junction areas and estimated wire loads. A Verilog-A model takes its
parameters from block runs at each corner and carries the records too long
for the transistors. The trim logic is routed on sky130_fd_sc_hd by the
kit's OpenROAD flow, and doc/datasheet.rst is the datasheet.

## 1 Block diagram

The carrier is AC-coupled onto a subthreshold PMOS source follower, whose
source is held by C_hold, so the follower rectifies and its output falls while
the carrier is on. A capacitive-feedback stage of gain 40 around a two-stage
Miller OTA amplifies that step, a continuous-time hysteresis comparator with a
5-bit offset-trim current DAC slices it, and a successive-approximation search
in SystemVerilog sets the trim code with rf_in shorted.

```
          C_ac           R_g to vgb          Cf || pseudo-R || Cf switch
 rf_in ---||---+--- gate --[PMOS follower]-- det_out --Cin--+--[OTA]--+-- bb_out --[comparator + trim DAC]-- data
  (1 kOhm  [cal short                          |            |   vref  |                ^  inn = vthr
   source)  to vss]                          C_hold         +---------'                |
                                                                      trim[4:0], cal, hyst_en, thr[1:0]
 ibias --[bias: mirrors, vref foot and vthr ladder (res_high_po), vgb, filters,         |
          settle switches and their slow drivers]                                       |
 clk, rst_n, start ------------------------------------------------------ [trim_sar] --+--> done
                                                      settle_bias, settle_cf, settle_cc
```

### Model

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

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | logic levels in and out |
| env | in | carrier peak amplitude at the source, V |
| data | out | sliced data, 0 or vdd |
| bb_out | out | comparator input (baseband output) |
| trim4 to trim0 | in | trim code, 16 is the centre |
| cal | in | search state: carrier scaled by cal_leak, no hysteresis, threshold code 0 |
| settle_cf | in | Cf shorted: follower, high-pass reference follows det_out |
| hyst_en | in | hysteresis enable |
| thr1, thr0 | in | threshold code |
| noise | in | voltage added to bb_out ahead of the level samplers and the comparator |
| adapt | in | adaptive mode: the reference is R, or bb_out while cal is high |
| track_a, track_b | in | sample capacitor a or b tracks bb_out |
| share_a_one, share_b_one | in | sample capacitor a or b shares its charge with V1 |
| share_a_zero, share_b_zero | in | sample capacitor a or b shares its charge with V0 |
| copy_one | in | V1 tied to bb_out (the first one after a clear) |
| clear_levels | in | V1 to vref + vfloor2, V0 to vref, R to vref + vfloor |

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
by record-corners of `make ber sweep` on commit b571822 (`signoff sim
signoff/wurx.toml model --corner tt,ss_cold,ff_hot -j 2`, core extracted,
bias, detector, baseband and levels schematic).

| Parameter | Run | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| vref (V) | baseband, operating point | 0.7611 | 0.7966 | 0.7215 |
| coupling | law, gate amplitude over source amplitude | 0.958 | 0.963 | 0.951 |
| kappa | operating, replica | 0.448 | 0.441 | 0.470 |
| hold | law, det_out step over the law | 0.946 | 0.953 | 0.923 |
| tau_det (us) | law, 63 % of the det_out step | 0.374 | 0.395 | 0.349 |
| gain (V/V) | baseband, mid-band | 34.42 | 35.55 | 32.32 |
| f_hp (Hz) | baseband, lower -3 dB | 0.037 | 0.0046 | 3.52 |
| f_lp1 (kHz) | baseband, upper -3 dB and its phase | 142.0 | 130.6 | 150.0 |
| f_lp2 (MHz) | baseband, upper -3 dB and its phase | 1.90 | 1.99 | 1.80 |
| baseline (mV) | baseband, bb_out - vref | -0.62 | -1.14 | 1.43 |
| thr_tap1, 2, 3 (mV) | comparator, operating point | 13.49, 22.01, 44.03 | 14.60, 23.83, 47.65 | 12.24, 19.97, 39.94 |
| offset (mV) | comparator, code 16, hysteresis off | 4.06 | 1.88 | 6.53 |
| hyst (mV) | comparator, width on less width off | 5.12 | 4.62 | 5.82 |
| delay (us) | delay, mean of both edges | 1.12 | 1.02 | 1.24 |
| lsb (mV) | comparator, codes 0 and 31 | 2.226 | 2.040 | 2.550 |
| cal_shift (mV) | comparator, cal less hysteresis off | -1.13 | -1.01 | -1.30 |
| cal_leak | cal_leak over step_transistors, det_out steps at 30 mV | 0.00140 | 0.00170 | 0.00157 |
| divider_k | levels, R step over V1 step at the copy | 0.519 | 0.521 | 0.515 |
| ratio_one | levels, V1 step at a share | 8.95 | 8.95 | 8.97 |
| ratio_zero | levels, V0 step at a share | 24.64 | 24.65 | 24.67 |
| vfloor (mV) | levels, vfloor - vref while cleared | 19.00 | 20.57 | 17.24 |
| vfloor2 (mV) | levels, vfloor2 - vref while cleared | 38.02 | 41.15 | 34.49 |

thr_tap0 is below 3 nV at every corner. The gain is 34.4 at tt against the
ratio Cin / Cf of 40. With cal high the 30 mV carrier moves det_out by
4.6 uV at tt (6.2 uV at ss_cold, 4.6 uV at ff_hot), and the law at the
gate amplitude left by the cal short (1.06 mV at tt) gives 4.6 uV, so the
step is resolved although it is small. Stored at the release it is 0.16 mV
at bb_out at tt. The bench then gives the whole receiver and the model
the same 30 mV carrier step and compares bb_out against its baseline, 9 us
after the step and averaged over 14 carrier periods (row model_step, 10 % at
tt). The results below are from the same three runs.

| Corner | Transistors | Model | Error |
|---|---|---|---|
| tt | 116.39 mV | 114.75 mV | 1.41 % |
| ss_cold | 131.62 mV | 129.82 mV | 1.36 % |
| ff_hot | 96.31 mV | 95.07 mV | 1.28 % |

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
in Icarus, from the Makefile's section model records: `make ber` (10,220
bits of PRBS-9 in the pin-set mode at 30 mV at every corner and at 15 mV at
tt, and in the adaptive mode at 20, 30 and 500 mV at every corner, with the
receive-state .noise sigma injected at the noise pin), `make sweep` (5 to
30 mV at threshold codes 1 and 3, and 15 to 500 mV in the adaptive mode),
`make search-record` (the carrier through the whole settle sequence and
search, with one transistor run of the same case at tt) and `make
model-step` (the model's step at tt for the datasheet plot), or `make
records` for all four. Each writes its table,
with the commit and the command that made it, into
doc/results/model_ber.rst, model_sweep.rst and model_search.rst.

In the adaptive mode the model read every one of the 10,220 bits at every
amplitude from 15 to 500 mV peak at tt, ss_cold and ff_hot, with the
receive-state noise at bb_out (2.63, 2.57 and 2.79 mV rms at code 0), in
the records of `make ber sweep` on commit b571822. In the same records the
pin-set mode lost 1 bit at 30 mV with code 3 at ff_hot in the BER run and 6
in the sweep, where the baseline sinks by 37 mV over the record, while the
adaptive mode at 30 mV lost none there. The logic reads cmp only from
0.3 us before to 0.2 us after each rising clock edge, because every edge of
data is an event for Icarus, which cannot step back when ngspice rejects a
time step. ngspice does step back on the falling clock edges, where the
level switches close, and d_cosim's shim reports each of those calls as a
time reversal, but none of them fell within a window. An adaptive run of
10,220 bits takes about 1.1 minutes on one core, a pin-set run about
0.8 minutes.

The search record shows that a carrier present when Cf is released is
stored: the wake pattern that follows is then lost (5 bit errors of 5 ones
at tt in the transistor run and in the model), and the model's high-pass
takes seconds at tt to recover. A carrier through the search alone leaves
the trim code unchanged.

## 2 Start-up and recovery

vgb, the detector's mirror gate and the baseband's inverting node are held
by pseudo-resistors of picoamperes, so nothing settles by itself after a
power-up or an overload. The host holds rst_n low while the supply and ibias
come up (the powerup bench holds it for 500 us after a 20 us ramp), and
pulses start once rst_n is high. trim_sar's reset closes a
switch across the vgb filter, one across the mirror-gate filter and one
across Cf, switches extra compensation into the OTA, and holds cal high with
rf_in shorted. After start the bias switches open (25 clocks), the held
nodes settle for 200 clocks, the search runs on the baseband as a follower
(5 bits of 21 clocks, the majority of 19 comparator samples each), Cf opens
while cal still shorts rf_in, cal falls and the extra compensation leaves
2 clocks later, and done rises 20 clocks after that: 3.55 ms after start at
100 kHz (chain, search_ms). The receiver is then listening. Cf is opened
before cal falls so that Cin stores the det_out of no carrier even when a
carrier is on during the sequence (section 3, carrier through the search).

The sweep of section 3 rates the input to 30 mV peak only: at ss_cold a
60 mV carrier loses a lone zero after a one, while every run from 100 to
500 mV decodes at every corner (doc/failures.rst 7.1). A burst far above the
pattern rails bb_out and leaves charge on Cf that bleeds off over seconds,
so later zeros can read as ones. The recovery is the same sequence: rst_n
low (20 us in the recover bench), then start; after a 1 V burst it decodes
the pattern at every corner (recover).

## 3 Results

Each figure below is the worst over the corners named, from the run named in
its row. tt is 1.8 V and 27 C; ss_cold 1.62 V, 0 C, resistors and capacitors
high; ff_hot 1.98 V, 70 C, resistors and capacitors low. "Extracted" means
the core cell is simulated from the netlist that `signoff run` extracts from
build/gds/core.gds, with bias, detector and baseband from their schematics;
"schematic" means every cell from its schematic; "model" means the
Verilog-A model with the parameters of its own transistor block runs. The
runs are:

- run A: `signoff run signoff/wurx.toml` in `.ci/run` (`make test`) on a
  clean clone of commit 6aa7db8, 2026-12-26, with an empty HOME (every row
  of the specification and the project's own rows, the model bench, the
  flow and the three planted faults of this configuration);
- run B: `make schematic` (`signoff sim signoff/wurx.toml chain
  --schematic`) in the same `make test`;
- run C: `signoff run signoff/core.toml` in the same `make test` (the core
  alone: DRC, LVS, extraction, its row and the planted layout fault);
- run D: `signoff run signoff/ota.toml` in the same `make test` (the OTA's
  design rules, schematic);
- run E: `make mismatch`, 100 samples at tt, with the circuits and the
  trim and trimrange benches of commit 6a80a4b (doc/results/mismatch.rst).
  signoff sim stopped samples 1 to 5 and 86 to 90 at its 30-minute limit
  while other runs loaded the machine, and its own verdict in that file
  says so; those ten were then run again from their own decks with the
  command signoff sim had used (run.log.cmd of each);
- run F: `make range` on commit 0e9aab3 (doc/results/range.rst);
- run G: `make crossings` on commit 0e9aab3 (doc/results/crossings.rst);
- run H: `make ber`, `make sweep` and `make search-record model-step`,
  each in a clean checkout of commit 6aa7db8: the model with trim_sar in
  Icarus, and one transistor run at tt
  (doc/results/model_ber.rst, model_sweep.rst and model_search.rst).

Runs E, F and G have the circuits of run A, but then trim_sar dropped cal
20 clocks before it released Cf; it now releases Cf first (section 2,
doc/failures.rst 4.3). Between them the trimrange sweep was centred on
bb_out (doc/failures.rst 3.8) and the receive-state noise run was moved to
the follower's operating point (doc/failures.rst 5.5); all 21 runs of F
give the noise of run A at their corner (2.624, 2.547 and 2.825 mV at tt,
ss_cold and ff_hot).

| Row | Limit | Result | Corners | Netlist | Run | Status |
|---|---|---|---|---|---|---|
| Bit errors, 30 mV peak | 0 | 0 | tt, ss_cold, ff_hot | extracted | A | met |
| Bit errors, 30 mV peak | 0 | 0 | tt, ss_cold, ff_hot | schematic | B | met |
| Margin at 30 mV (own) | 6 sigma min | 11.11 sigma (ff_hot) | tt, ss_cold, ff_hot | extracted | A | met |
| Margin at 30 mV (own) | 6 sigma min | 11.23 sigma (ff_hot) | tt, ss_cold, ff_hot | schematic | B | met |
| Bit errors, 15 mV peak | 0 | 0 | tt | extracted | A | met |
| Bit errors, 15 mV peak | 0 | 0 | tt | schematic | B | met |
| Margin at 15 mV (own) | 4.5 sigma min | 4.90 sigma | tt | extracted | A | met |
| Margin at 15 mV (own) | 4.5 sigma min | 4.72 sigma | tt | schematic | B | met |
| Bit errors, 5 mV peak, stretch | 0 | 5 | tt | extracted | A | missed (stretch) |
| Bit error rate, 30 mV, 10,220 bits with noise (record) | reported | 0 in 10,220 at tt and ss_cold, 1 in 10,220 at ff_hot | tt, ss_cold, ff_hot | model | H | reported |
| Bit error rate, 15 mV, 10,220 bits with noise (record) | reported | 0 in 10,220 (under 2.9e-4 at 95 %) | tt | model | H | reported |
| Carrier through the whole sequence (record) | 0 | 0 bit errors after done in 18 model runs (every corner, 12 phases of a keyed carrier at tt), trim code unchanged; the transistor run at tt read the frame too but hit a d_cosim error that voids it | tt, ss_cold, ff_hot | model, extracted at tt | H | model met, transistors pending |
| Supply current while receiving | 10 uA | 5.55 uA | tt | extracted | A | met |
| Supply current, stretch | 5 uA | 5.55 uA | tt | extracted | A | missed (stretch) |
| Trim logic in the hold state (flow) | reported | 0.18 uA | tt Liberty | routed | A | reported |
| Loop phase margin | 55 deg min | 110.8 deg (ss_cold) | tt, ss_cold, ff_hot | extracted | A | met |
| Settle-state phase margin (own) | 55 deg min | 71.8 deg (tt) | tt, ss_cold, ff_hot | extracted | A | met |
| Bit errors after a supply ramp (own) | 0 | 0 | tt, ss_cold, ff_hot | extracted | A | met |
| Margin after a supply ramp (own) | 6 sigma min | 11.12 sigma (ff_hot) | tt, ss_cold, ff_hot | extracted | A | met |
| Bit errors after a 1 V burst and the recovery sequence (own) | 0 | 0 | tt, ss_cold, ff_hot | extracted | A | met |
| Carrier from power-up into the search (own) | 0 | 0 | tt | extracted | A | met |
| Cf release step on bb_out, through done (own) | 0.3 mV | 0.244 mV (ff_hot) | tt, ss_cold, ff_hot | extracted | A | met |
| Residual of vgb and of the mirror gate at bb_out (own) | 0.1 mV | 0.031 and 0.043 mV (ss_cold) | tt, ss_cold, ff_hot | extracted | A | met |
| Drift of bb_out over 50 ms after release (own) | 0.3 mV | 0.134 mV (ff_hot) | tt, ff_hot | extracted | A | met |
| Offset after trim, 20 mismatch samples | 1.5 mV | 1.10 mV | tt | extracted | A | met |
| Offset before trim, 20 samples | reported | 0.006 to 29.5 mV | tt | extracted | A | reported |
| Offset after trim, 100 mismatch samples | 1.5 mV | 1.22 mV, 0 of 100 above the limit | tt | extracted | E | met |
| Offset before trim, 100 samples, against the trim range at ss_cold | inside the range | 29.5 mV worst, mean + 3 sigma 30.5 mV, range 32.4 mV down: 3.0 and 2.0 mV to spare | tt (range at ss_cold) | extracted | E | met |
| Widest trim step, 20 samples, stretch | reported | 2.44 to 3.28 mV | tt | extracted | A | reported |
| Trim range down and up | 24 mV min | 32.4 and 30.5 mV (ss_cold) | tt, ss_cold, ff_hot | extracted | A | met |
| Detector step against the law (own) | 10 % | 6.5 % (ff_hot) | tt, ss_cold, ff_hot | extracted | A | met |
| Envelope step, model against transistors | 10 % | 1.46 % | tt | model, extracted | A | met |
| Baseband closed-loop gain from the model bench (own) | 30 to 50 | 34.6 | tt | extracted | A | met |
| cal step on bb_out (own) | 0.5 mV | 0.244 mV (ff_hot) | tt, ss_cold, ff_hot | extracted | A | met |
| Noise at the comparator input, .noise estimate (own) | 2.0 mV | 2.63 mV | tt | extracted | A | pending |
| vref share of that noise (own) | 1.0 mV | 0.24 mV | tt | extracted | A | met |
| Searches above 1.5 mV with the follower's noise (own) | 1 % | 0 % | logic bench | (logic) | A | met |
| Trim logic bench and reset test | 0 failures, 0 unknown outputs | 0 and 0 | logic | (logic) | A | met |
| Trim logic routed, violations | 0 | 0 | slow and fast Liberty | routed | A | met |
| Trim logic setup and hold slack, 5 % derate | 0 ns min | setup 7,997.4 ns (slow), hold 0.167 ns (fast) | slow and fast Liberty | routed | A | met |
| gmin agreement of inm and bb_out (own) | 0.1 mV | 0.0001 and 0.045 mV (ss_cold) | ss_cold, ff_hot | extracted | A | met |
| Baseline against vref at the operating point (own) | 3 mV | 1.67 mV (ss_cold) | ss_cold, ff_hot | extracted | A | met |
| Pseudo-resistor current at 200 mV (own) | 10 pA | 13.3 pA (ff_hot) | tt, ss_cold, ff_hot | schematic (baseband alone) | A | pending |
| OTA gm2/gm1 and second pole over GBW (own) | 10 and 2.2 min | 11.0 and 2.38 (ff_hot) | tt, ss_cold, ff_hot | schematic | D | met |
| OTA GBW into 0.25 pF, core alone (own) | 4.0 MHz min | 4.24 MHz (ss_cold) | tt, ss_cold, ff_hot | extracted | C | met |
| Core DRC (KLayout and Magic), LVS, extraction | pass | pass | | layout | C | met |
| Planted faults | each caught | 4 of 4: pseudo-resistor well, Cf length, inverted decision (A), DAC unit swap (C) | | | A, C | met |
| Rated input range, zero bit errors (record) | aim 300 mV | 30 mV: ss_cold loses a bit at 60 mV; tt and ff_hot decode to 500 mV | tt, ss_cold, ff_hot | extracted | F | pending |
| Crossings of the specification's ranges | rows as above | 6 rows missed of 182 | 7 crossings | extracted core, OTA schematic | G | pending |

The datasheet (doc/datasheet.rst, `make datasheet-pdf`) gives these
figures with their minimum, typical and maximum over the corners, and its
plots in doc/plots/ are drawn by scripts/plot_datasheet.py (`make plots`)
from the folders of run A and the model's step of run H. The decoded
pattern at tt and 30 mV of doc/plots/chain_tt.png is drawn by
scripts/plot_chain.py (`make`), and the drawn core of
doc/plots/core_layout.png by `make layout-plot` from build/gds/core.gds.

### Area

The drawn core measures 8,734 um2 (core.area_um2, run C). The other
leaves are not drawn yet; scripts/leaf_area.py estimates their area from
their devices (drawn areas of transistors, MIM capacitors and resistors, with
no spacing or wiring): bias 22,544 um2, detector 6,303 um2, baseband
4,046 um2.

## 4 Files

The table lists where each part lives.

| Path | Contents |
|---|---|
| cells/ | one subcircuit a file: bias, detector, baseband, core (ota, comparator, trim_dac) and the top wiring rx_analog; the repeated units of trim_dac.spice and ota.spice are typed out by cells/units.py |
| layout/core.py | the drawn core, one klayout.db script that writes build/gds/core.gds |
| rtl/trim_sar.sv | the settle sequence and the trim search, majority of 19 samples a bit |
| model/wurx.va | the Verilog-A model of the receiver at the level of the envelope (OpenVAF) |
| flow/ | the trim logic through the kit's OpenROAD flow on sky130hd (sarflow), its SDC and corner settings |
| benches/ | ngspice decks, one a bench, the shared host interface, measurements and noise margin, the model bench (model.py, model/) and the logic testbenches |
| design/ | the budget script and its inputs, the corner crossings and the configuration of the model records |
| signoff/ | the sign-off configurations (wurx for the receiver, core for the drawn core, ota for the OTA's design rules), the copy of the locked limits and the pending list |
| scripts/ | plots, the model records and the tables of doc/results/ |
| tests/ | pytest cases, their inputs in tests/cases/, the planted faults in tests/faults/ |
| doc/ | datasheet, design review, failure notes, results tables, plots |

## 5 Sign-off

The project needs `signoff`, the tested sign-off command of this team
(`signoff help`), together with ngspice 45 with its Icarus bridge, Icarus
Verilog, OpenVAF, Yosys, OpenROAD with the OpenROAD flow scripts under
FLOW_HOME, KLayout, Magic, Netgen and the sky130A PDK under PDK_ROOT.
`signoff run signoff/wurx.toml` simulates every bench at the corners of the
locked limits and holds each figure to its row, runs the model bench and
the flow, and applies three planted faults (tests/faults/): the
pseudo-resistor's well on a rail (row baseline), Cf drawn at twice its
length (row baseband_gain, a parameter of the model) and the trim
decision turned round (row trim_logic_bench). `signoff run
signoff/core.toml` checks the drawn core (DRC in KLayout and Magic, LVS,
extraction), its row and the fourth fault, two DAC units swapped in the
layout (LVS). Its last line is the verdict, and only SIGNOFF PASS is signed
off. While rows stand in signoff/pending the verdict is SIGNOFF OPEN, which
is not a sign-off. signoff/pending is the one list of what is not met or
not built yet, each with its reason, and `make test` prints it.
.ci/run on a clean clone of commit 6aa7db8 with an empty HOME took 35.6
minutes on 8 cores (2137 s), over the 30 minutes it is held to (ci_time in
that list). One transistor run of the model records ran beside it at the
lowest priority throughout, and three record runs over its last five
minutes. The run before it, on d8fe14a, took 32.0 minutes and failed only in
the flow (doc/failures.rst 8.3).

## 6 Use

| Command | Does |
|---|---|
| `make` | the chain at tt: settle sequence, trim search, then the wake pattern, the decoded bits, and doc/plots/chain_tt.png |
| `make test` | pytest, the logic testbenches, `signoff run` on every configuration in signoff/, the chain rows on the schematic, and the pending list |
| `make sizing` | the budget and the device sizes it picks |
| `make layout`, `make layout-plot` | build/gds/core.gds, and doc/plots/core_layout.png from it |
| `make schematic` | the chain rows on the schematic: 30 mV at tt, ss_cold and ff_hot, 15 and 5 mV at tt |
| `make crossings` | each block's shortest bench at the corner crossings, into doc/results/crossings.rst (outside CI) |
| `make mismatch` | 100 mismatch samples of the trim at tt, into doc/results/mismatch.rst (outside CI) |
| `make range` | the adaptive threshold mode from 20 to 500 mV peak at three corners, and at tt with the host clock 2.5 us early, into doc/results/range.rst (outside CI) |
| `make model` | the model bench at tt: every parameter from block runs, then model against transistors |
| `make sarflow` | the trim logic through the kit's flow, routed and timed at the slow and fast Liberty |
| `make ber`, `make sweep`, `make search-record` | the model records: bit error rate with noise, amplitude sweep, carrier through the search, into doc/results/ (outside CI) |
| `make plots` | the datasheet's plots from the folders of one run (PLOT_RUN), with the model's step (`make model-step`, PLOT_MODEL) |
| `make datasheet-pdf` | build/datasheet.pdf from doc/datasheet.rst, with rst2pdf (Debian's package, not installed by .ci/run) |
| `signoff sim signoff/wurx.toml BENCH --corner tt` | one bench at one corner |

.ci/run installs what the tests need and runs `make test`.
