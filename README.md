# buckwake: wake-up receiver front end on SKY130

buckwake is the analog front end of a wake-up receiver for a wearable patch
monitor, on SkyWater's sky130A process. It turns a 13.56 MHz on-off-keyed
carrier behind a 1 kOhm source into sliced 100 kb/s data, so that the host's
logic can match an 8-bit wake pattern. With the adapt pin high one pin
setting serves carriers from 20 to 500 mV peak; the pin-set mode, with its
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

{CI}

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
