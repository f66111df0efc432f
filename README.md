# buckwake: wake-up receiver front end on SKY130

buckwake is the analog front end of a wake-up receiver for a wearable patch
monitor, on SkyWater's sky130A process. It turns a 13.56 MHz on-off-keyed
carrier behind a 1 kOhm source into sliced 100 kb/s data, so that the host's
logic can match an 8-bit wake pattern. With the adapt pin high one pin
setting serves carriers from 20 mV peak up (rated to 45 mV at every corner,
and met at 100, 200 and 500 mV); the pin-set mode, with its
threshold chosen by two pins, serves 30 mV at every corner and 15 mV at tt.
It runs from 1.62 V to 1.98 V between 0 C and 70 C, takes a 100 nA reference
current and a 100 kHz sampling clock from the host, and draws about 6 uA
while receiving.

Every block is a hand-written transistor netlist. The core (OTA, comparator
and trim DAC) is drawn by layout/core.py and simulated from its extracted
netlist; bias, detector, baseband and the level samplers are simulated as
schematics with junction areas and estimated wire loads. A Verilog-A model
takes its parameters from block runs at each corner and carries the records
too long for the transistors. The trim logic is routed on sky130_fd_sc_hd by
the kit's OpenROAD flow, and doc/datasheet.rst is the datasheet.

## 1 Block diagram

The carrier is AC-coupled onto a subthreshold PMOS source follower, whose
source is held by C_hold, so the follower rectifies and its output falls while
the carrier is on. A capacitive-feedback stage of gain 35 around a two-stage
Miller OTA amplifies that step, and a continuous-time hysteresis comparator
with a 5-bit offset-trim current DAC slices it. In the pin-set mode the
comparator's reference is a tap of the vthr ladder. In the adaptive mode it
is V0 + k (V1 - V0), where V1 and V0 are running averages of bb_out sampled
at the clock edges onto small capacitors and shared into the level of the
ones or of the zeros, the first one after idle is written whole, and the
floor holds the reference 22 mV (tap 2) over the zeros before a frame. A
successive-approximation search in SystemVerilog sets the trim code with
rf_in shorted, and the same logic sequences the level samplers and, after
16 zero bits that follow a one, re-zeroes Cf and clears the levels.

```
          C_ac           R_g to vgb          Cf || pseudo-R || Cf switch
 rf_in ---||---+--- gate --[PMOS follower]-- det_out --Cin--+--[OTA]--+-- bb_out --+--[comparator + trim DAC]-- data
  (1 kOhm  [cal short                          |            |   vref  |            |        ^ inn = vcmp
   source)  to vss]                          C_hold         +---------'            |        |
                                                                       [levels: Cs_a, Cs_b, V1, V0, R,
                                                                        mux of vthr, R and bb_out]
 ibias --[bias: mirrors, vref foot, vthr ladder with floor taps (res_high_po),   |   trim[4:0], cal, hyst_en,
          vgb, filters, settle switches and their slow drivers]                  |   thr[1:0], adapt
 clk, rst_n, start, adapt ------------------------------------------- [trim_sar] --+--> done
                              settle_bias, settle_cf, settle_cc, track, share, copy_one, clear_levels
```

The Verilog-A model, its pins and the parameters that its bench takes from
block runs at each corner are given in the datasheet (doc/datasheet.rst,
section 12), with the power-up sequence, the trim procedure and the
recovery after an overload (section 10).

## 2 Results

Each figure below is the least and the greatest over the corners, with the
corner, and the value at tt, from the run named in its row. tt is 1.8 V and
27 C; ss_cold 1.62 V, 0 C, resistors and capacitors high; ff_hot 1.98 V,
70 C, resistors and capacitors low. "Extracted" means the core cell is
simulated from the netlist that `signoff run` extracts from
build/gds/core.gds, with the other leaves from their schematics.
"Schematic" in run B means every cell from its schematic.
The runs are:

- run A: `signoff run signoff/wurx.toml` in `.ci/run` (`make test`) on a
  clean clone of commit 7d7cf36, 2026-12-26, with an empty HOME (every row
  of the specification and the project's own rows, the model bench, the
  flow and the three planted faults of this configuration);
- run B: `make schematic` (`signoff sim signoff/wurx.toml chain
  --schematic`) in the same `make test`;
- run C: `signoff run signoff/core.toml` in the same `make test` (the core
  alone: DRC, LVS, extraction, its row and the planted layout fault);
- run D: `signoff run signoff/ota.toml` in the same `make test` (the OTA's
  design rules, schematic);
- run E: `make mismatch`, 100 samples at tt, with the circuits of commit
  6a80a4b, before the OTA and the level samplers changed
  (doc/results/mismatch.rst);
- run F: `make range` in a clean clone of commit 93456ca, whose circuits are
  those of run A (doc/results/range.rst);
- run G: `make crossings` on commit 0e9aab3 (doc/results/crossings.rst),
  before the OTA changed, and the OTA's crossings of commit 46ad8f6;
- run H: `make ber sweep search-record` and `make noise-record` in a clean
  clone of commit 93456ca: the model with trim_sar in Icarus, its
  transistor run at tt, and the adaptive mode with and without a seeded
  noise source (doc/results/model_ber.rst, model_sweep.rst and
  model_search.rst).

The table of runs A to D is generated by scripts/summary_table.py from
their values; the records of runs E to H follow it. Its Netlist column is
signoff's own label: "schematic" in runs A and B because bias, detector,
baseband and levels are not drawn, though run A simulates the core from its
extracted layout, and "layout" for the core alone in run C.

<!-- generated by scripts/summary_table.py from the runs named below; not edited by hand -->

Runs A to D of .ci/run on a clean clone of commit 7d7cf36. The rows of the powerup and drift benches gave no value there, from two deck slips fixed since (doc/failures.rst 9.8); scratch runs of the fixed decks are named in the datasheet's section 10.

| Row | Min | Typ (tt) | Max | Unit | Limit | Status | Netlist | Run |
|---|---|---|---|---|---|---|---|---|
| Wake pattern at 30 mV peak from 1 kOhm, bit errors, every corner (rf_peak=0.03) | 0 | 0 | 0 | bits | 0 max | met | schematic | A |
| Wake pattern at 15 mV peak from 1 kOhm, bit errors, typical (rf_peak=0.015) | 0 | 0 | 0 | bits | 0 max | met | schematic | A |
| Supply current while receiving, typical, 1.8 V, 27 C (rf_peak=0.03) | 5.963 | 5.963 | 5.963 | uA | 10 max | met | schematic | A |
| Baseband loop phase margin with feedback network and comparator load | 110.4 (ss_cold) | 111.3 | 113.3 (ff_hot) | deg | 55 min | met | schematic | A |
| Offset after trim at the comparator input, hysteresis disabled, magnitude | 0.01065 (sample 11) |  | 1.078 (sample 13) | mV | 1.5 max | met | schematic | A |
| Offset before trim at the comparator input, magnitude (reported) | 0.4391 (sample 19) |  | 15.96 (sample 14) | mV | reported | reported | schematic | A |
| Trim range below the untrimmed trip point | 32.3 (ss_cold) | 35.28 | 39.7 (ff_hot) | mV | 24 min | met | schematic | A |
| Trim range above the untrimmed trip point | 30.65 (ss_cold) | 33.53 | 39.03 (ff_hot) | mV | 24 min | met | schematic | A |
| Envelope step at the comparator input, model against transistors | 1.409 | 1.409 | 1.409 | % | 10 max | met | schematic | A |
| Self-checking bench of the trim search around the model, failures | 0 | 0 | 0 | checks | 0 max | met | configured | A |
| Outputs unknown after reset in Icarus | 0 | 0 | 0 | outputs | 0 max | met | configured | A |
| Routed trim logic, violations | 0 | 0 | 0 | violations | 0 max | met | configured | A |
| Setup slack at the slow corner with 5% derate | 2996 | 2996 | 2996 | ns | 0 min | met | configured | A |
| Hold slack at the slow corner with 5% derate | 0.638 | 0.638 | 0.638 | ns | 0 min | met | configured | A |
| Setup slack at the fast corner with 5% derate | 2999 | 2999 | 2999 | ns | 0 min | met | configured | A |
| Hold slack at the fast corner with 5% derate | 0.17 | 0.17 | 0.17 | ns | 0 min | met | configured | A |
| Wake pattern at 5 mV peak, bit errors, typical (stretch) (rf_peak=0.005) | 5 | 5 | 5 | bits | stretch | missed (stretch) | schematic | A |
| Supply current while receiving, typical (stretch) (rf_peak=0.03) | 5.963 | 5.963 | 5.963 | uA | stretch | missed (stretch) | schematic | A |
| Detector step at 30 and 15 mV against the law, loaded by the baseband | 2.82 (ss_cold) | 3.722 | 6.423 (ff_hot) | % | 10 max | met | schematic | A |
| bb_out 10 us after done against bb_out before start (rf_peak=0.03) | 0.05592 (tt) | 0.05592 | 0.2692 (ff_hot) | mV | 0.5 max | met | schematic | A |
| Inverting node at gmin 1e-15 against 1e-16 | 6.383e-05 (ff_hot) |  | 0.0007575 (ss_cold) | mV | 0.1 max | met | schematic | A |
| bb_out at gmin 1e-15 against 1e-16 | 0.01175 (ff_hot) |  | 0.4139 (ss_cold) | mV | 0.1 max | missed | schematic | A |
| bb_out against vref at the operating point | 1.106 (ss_cold) |  | 1.431 (ff_hot) | mV | 3 max | met | schematic | A |
| Follower loop of the settle state, OTA into Cin and C_hold, phase margin | 72.28 (tt) | 72.28 | 78.74 (ss_cold) | deg | 55 min | met | schematic | A |
| Worst one and zero at 30 mV from their trip points, in .noise sigma (rf_peak=0.03) | 10.86 (ff_hot) | 12.41 | 12.86 (ss_cold) | sigma | 6 min | met | schematic | A |
| Worst one and zero at 15 mV from their trip points, in .noise sigma (rf_peak=0.015) | 4.766 | 4.766 | 4.766 | sigma | 4.5 min | met | schematic | A |
| Wake pattern at 30 mV after a 1 V burst and the host's recovery sequence | 0 | 0 | 0 | bits | 0 max | met | schematic | A |
| Pseudo-resistor current at 200 mV | 0.01237 (ss_cold) | 0.2565 | 13.29 (ff_hot) | pA | 10 max | missed | schematic | A |
| Noise at the comparator input to 300 kHz, .noise estimate | 2.626 | 2.626 | 2.626 | mV | 2 max | missed | schematic | A |
| Share of vref in that noise, .noise estimate | 0.2389 | 0.2389 | 0.2389 | mV | 1 max | met | schematic | A |
| Searches ending above 1.5 mV with the cal-state noise, estimate | 0 | 0 | 0 | % | 1 max | met | configured | A |
| Wake pattern at 30 mV with the carrier on from power-up | 0 | 0 | 0 | bits | 0 max | met | schematic | A |
| Highest zero at the comparator input, against vthr (reported) (rf_peak=0.03) | -39.81 (ss_cold) | -38.32 | -34.25 (ff_hot) | mV | reported | reported | schematic | A |
| Lowest one at the comparator input, against vthr (reported) (rf_peak=0.03) | 52.98 (ff_hot) | 64.25 | 72.65 (ss_cold) | mV | reported | reported | schematic | A |
| Sum of the branch currents of the bias bench (reported) | 5.939 | 5.939 | 5.939 | uA | reported | reported | schematic | A |
| Widest DAC step over 20 mismatch samples (reported) | 2.479 (sample 11) |  | 3.3 (sample 7) | mV | reported | reported | schematic | A |
| Baseband closed-loop gain, AC from det_out; 30 is the specification's budget gain, and at 50 the loop corner drops to about 100 kHz | 34.41 | 34.41 | 34.41 | V/V | 30 min, 50 max | met | schematic | A |
| Comparator delay at 10 mV overdrive (reported) | 1.146 (ss_cold) | 1.158 | 1.429 (ff_hot) | us | reported | reported | schematic | A |
| Wake pattern at 20 and 500 mV in the adaptive mode (rf_peak=0.02) | 0 | 0 | 0 | bits | 0 max | met | schematic | A |
| Wake pattern at 20 and 500 mV in the adaptive mode (rf_peak=0.5) | 0 | 0 | 0 | bits | 0 max | met | schematic | A |
| Worst one and zero of that pattern from their trip points, in .noise sigma (rf_peak=0.02) | 6.377 (ff_hot) | 8.352 | 9.101 (ss_cold) | sigma | 6 min | met | schematic | A |
| Worst one and zero of that pattern from their trip points, in .noise sigma (rf_peak=0.5) | 6.352 (ff_hot) | 8.533 | 9.786 (ss_cold) | sigma | 6 min | met | schematic | A |
| Leading idle zeros against the floor, in .noise sigma (rf_peak=0.02) | 6.377 (ff_hot) | 8.562 | 9.921 (ss_cold) | sigma | 6 min | met | schematic | A |
| Longest delay from a carrier edge of the pattern to its data edge (rf_peak=0.02) | 2.735 (ss_cold) | 2.742 | 2.86 (ff_hot) | us | 3.5 max | met | schematic | A |
| Longest delay from a carrier edge of the pattern to its data edge (rf_peak=0.5) | 0.611 (ff_hot) | 0.687 | 0.747 (ss_cold) | us | 3.5 max | met | schematic | A |
| Data edges beyond those of the pattern's carrier edges (rf_peak=0.02) | 0 | 0 | 0 | edges | 0 max | met | schematic | A |
| Data edges beyond those of the pattern's carrier edges (rf_peak=0.5) | 0 | 0 | 0 | edges | 0 max | met | schematic | A |
| 20 mV pattern 0.66 ms after a 500 mV burst, after the idle count, no host sequence (rf_peak=0.02) | 0 | 0 | 0 | bits | 0 max | met | schematic | A |
| Worst one and zero of that pattern from their trip points, in .noise sigma (rf_peak=0.02) | 6.356 (ff_hot) | 8.325 | 9.151 (ss_cold) | sigma | 6 min | met | schematic | A |
| Reference against V0 + (V1 - V0)/2 after a frame of 45 mV swing, level samplers alone | 0.1215 (ff_hot) | 0.2869 | 0.4244 (ss_cold) | mV | 1.2 max | met | schematic | A |
| Loss of V1 over eight zero bits from a 450 mV level | 0.406 (ff_hot) | 0.43 | 0.431 (ss_cold) | mV | 1.2 max | met | schematic | A |
| Return of V1 to within 0.1 mV of the floor after the clear | 5.649 (ff_hot) | 6.599 | 25.94 (ss_cold) | us | 50 max | met | schematic | A |
| Wake pattern at 30 mV peak from 1 kOhm, bit errors, every corner (rf_peak=0.03) | 0 | 0 | 0 | bits | 0 max | met | schematic | B |
| Wake pattern at 15 mV peak from 1 kOhm, bit errors, typical (rf_peak=0.015) | 0 | 0 | 0 | bits | 0 max | met | schematic | B |
| Supply current while receiving, typical, 1.8 V, 27 C (rf_peak=0.03) | 5.929 | 5.929 | 5.929 | uA | 10 max | met | schematic | B |
| Wake pattern at 5 mV peak, bit errors, typical (stretch) (rf_peak=0.005) | 5 | 5 | 5 | bits | stretch | missed (stretch) | schematic | B |
| Supply current while receiving, typical (stretch) (rf_peak=0.03) | 5.929 | 5.929 | 5.929 | uA | stretch | missed (stretch) | schematic | B |
| bb_out 10 us after done against bb_out before start (rf_peak=0.03) | 0.08154 (tt) | 0.08154 | 0.2646 (ff_hot) | mV | 0.5 max | met | schematic | B |
| Worst one and zero at 30 mV from their trip points, in .noise sigma (rf_peak=0.03) | 11.23 (ff_hot) | 13.25 | 13.74 (ss_cold) | sigma | 6 min | met | schematic | B |
| Worst one and zero at 15 mV from their trip points, in .noise sigma (rf_peak=0.015) | 4.832 | 4.832 | 4.832 | sigma | 4.5 min | met | schematic | B |
| Highest zero at the comparator input, against vthr (reported) (rf_peak=0.03) | -40.56 (ss_cold) | -38.81 | -34.71 (ff_hot) | mV | reported | reported | schematic | B |
| Lowest one at the comparator input, against vthr (reported) (rf_peak=0.03) | 53.13 (ff_hot) | 64.57 | 73.24 (ss_cold) | mV | reported | reported | schematic | B |
| OTA gain-bandwidth into 0.25 pF, core alone | 4.154 (ss_cold) | 4.339 | 4.339 (tt) | MHz | 4 min | met | layout | C |
| Second-stage gm over input-pair gm, so the zero lies above 10 GBW | 11.13 (ff_hot) | 11.19 | 11.47 (ss_cold) |  | 10 min | met | schematic | D |
| Non-dominant pole over GBW, from the phase at GBW (estimate) | 2.807 (ff_hot) | 2.936 | 3.207 (ss_cold) |  | 2.2 min | met | schematic | D |
| OTA gain-bandwidth into 0.25 pF (reported) | 4.519 (ss_cold) | 4.684 | 4.684 (tt) | MHz | reported | reported | schematic | D |

The records outside CI are these.

| Record | Result | Run |
|---|---|---|
| Rated range, adaptive mode, zero bit errors, 6 sigma, latency 3.5 us | 20, 30 and 45 mV at every corner; 100 and 200 mV met at every corner, 300 mV at tt and ss_cold; 60 mV timed out while the machine was loaded, 300 mV at ff_hot stopped; 500 mV met at every corner in run A | F |
| Adaptive mode with the host clock 2.5 us early, tt | 4 bit errors at 20 mV (data read before its 2.96 us latency), every bar met at 30, 45 and 60 mV; 100 to 500 mV stopped | F |
| Bit errors, model, 10,220 bits with the .noise sigma at bb_out, adaptive mode 20, 30 and 500 mV | 0 in 10,220 at every amplitude and corner; the sweep (15 to 500 mV) 0 everywhere | H |
| Bit errors, model, pin-set mode, 30 mV code 3 and 15 mV code 1 | 30 mV code 3: 0, 0 and 1 (ff_hot) in 10,220; 15 mV code 1 at tt: 0 | H |
| Carrier through the whole sequence, transistors at tt | the frame after a 30 mV carrier on through reset, the sequence, the Cf release and done read 001011001100, 0 bit errors, trim code 14 as without the carrier, signoff's verdict on the run figures (no d_cosim error); the model agrees in 18 runs | H |
| Adaptive mode at 20 mV at tt with seeded noise at the OTA input (transistors) | 0 bit errors, least margin 7.11 sigma against 8.30 without the noise, 2.23 mV rms carried at bb_out | H |
| Offset after trim, 100 mismatch samples, tt | 1.22 mV worst, 0 of 100 above 1.5 mV | E |
| Crossings of the specification's ranges | pseudo-resistor 13.3 pA (3 rows, out of reach) and gmin of bb_out 0.146 mV (2 rows, the solver); OTA second pole 2.38 GBW or more at every crossing after the resize | G |

### Area

The drawn core measures 9,556 um2 (58.62 by 162.45 um, core.area_um2, run
C). The other leaves are not drawn yet; scripts/leaf_area.py estimates their
area from their devices (drawn areas of transistors, MIM capacitors and
resistors, with no spacing or wiring): bias 22,544 um2, detector 6,303 um2,
baseband 4,046 um2, levels 6,642 um2. The trim logic's cells take 3,934 um2
(sarflow, run A).

## 3 Files

The table lists where each part lives.

| Path | Contents |
|---|---|
| cells/ | one subcircuit a file: bias, detector, baseband, levels (the level samplers and reference of the adaptive mode), core (ota, comparator, trim_dac) and the top wiring rx_analog; the repeated units of trim_dac.spice and ota.spice are typed out by cells/units.py |
| layout/core.py | the drawn core, one klayout.db script that writes build/gds/core.gds |
| rtl/trim_sar.sv | the settle sequence, the trim search (majority of 19 samples a bit), the level samplers' switches and the re-zero of the adaptive mode |
| model/wurx.va | the Verilog-A model of the receiver at the level of the envelope (OpenVAF) |
| flow/ | the trim logic through the kit's OpenROAD flow on sky130hd (sarflow), its SDC and corner settings |
| benches/ | ngspice decks, one a bench, the shared host interface, measurements and noise margin, the model bench (model.py, model/) and the logic testbenches |
| design/ | the budget script and its inputs, the corner crossings and the configuration of the model records |
| signoff/ | the sign-off configurations (wurx for the receiver, core for the drawn core, ota for the OTA's design rules), the copy of the locked limits and the pending list |
| scripts/ | plots, the model records, the tables of doc/results/ (one writer, results_table.py), the datasheet's summary (summary_table.py), the noisy wiring of the noise record and the core-minutes of a run (bench_time.py) |
| tests/ | pytest cases, their inputs in tests/cases/, the planted faults in tests/faults/ |
| doc/ | datasheet, design review, failure notes, results tables, plots |

## 4 Sign-off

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
not built yet, each with its reason, and `make test` prints it, followed by
the core-minutes of each bench's ngspice runs (scripts/bench_time.py, each
run's time from its deck to the end of its log, on one core).

.ci/run on a clean clone of commit 7d7cf36 with an empty HOME took 78.1
minutes on 8 cores (4,683 s), over the 30 minutes it is held to (ci_time in
signoff/pending), and ended with SIGNOFF FAIL for signoff/wurx.toml
(core.toml and ota.toml ended SIGNOFF PASS, faults 3 of 3 and 1 of 1 caught).
It failed on two deck slips and two lists of records, fixed since, and on
gmin_bb at ss_cold, which stands in signoff/pending (doc/failures.rst 9.7,
9.8). Up to seven record runs shared the machine for its first 70 minutes.
The ngspice processes of the run took 462 CPU-minutes, read from /proc
every 5 s while it ran; the table gives them by bench, largest first. The
pytest, logic, flow, DRC, LVS and extraction steps are not in it, nor runs
shorter than 5 s.

| Configuration | Bench | Runs | CPU-minutes |
|---|---|---|---|
| wurx | trim | 20 | 150.9 |
| wurx | adaptive | 6 | 71.5 |
| wurx | chain | 5 | 45.8 |
| wurx | burst | 3 | 40.7 |
| wurx | recover | 3 | 40.1 |
| schematic | chain | 5 | 33.1 |
| wurx | trimrange | 23 | 28.9 |
| wurx | powerup | 3 | 24.3 |
| wurx | chainon | 1 | 8.0 |
| wurx | detlaw | 3 | 7.8 |
| wurx | fault feedback_cap_length | 9 | 5.0 |
| wurx | model | 7 | 3.2 |
| wurx | cmptrip | 3 | 2.6 |
| other benches | | 22 | 0.5 |
| all | | 134 | 462.4 |

Against the earlier run the drift bench fell from about 34 to under 6
CPU-minutes, since the host clock now stops after done, while the level
samplers, the eight kit buffers of their switches and the resized OTA made
every run of the receiver about 40 % slower, and the adaptive and burst
benches added 112 CPU-minutes (doc/failures.rst 8.6).

## 5 Use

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
| `make ber`, `make sweep`, `make search-record` | the model records: bit error rate with noise and amplitude sweep in both modes, carrier through the search with one transistor run, into doc/results/ (outside CI) |
| `make noise-record` | the adaptive mode at 20 mV at tt with a seeded noise source at the OTA's input, beside the same run without it (outside CI) |
| `make plots` | the datasheet's plots from the folders of one run (PLOT_RUN), with the model's step (`make model-step`, PLOT_MODEL) |
| `make datasheet-pdf` | build/datasheet.pdf from doc/datasheet.rst, with rst2pdf (Debian's package, not installed by .ci/run) |
| `signoff sim signoff/wurx.toml BENCH --corner tt` | one bench at one corner |

.ci/run installs what the tests need and runs `make test`.
