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

Each figure below is the least and the greatest over the corners, with the
corner, and the value at tt, from the run named in its row. tt is 1.8 V and
27 C; ss_cold 1.62 V, 0 C, resistors and capacitors high; ff_hot 1.98 V,
70 C, resistors and capacitors low. "Extracted" means the core cell is
simulated from the netlist that `signoff run` extracts from
build/gds/core.gds, with the other leaves from their schematics.
"Schematic" in run B means every cell from its schematic.
The runs are:

- run A: `signoff run signoff/wurx.toml` in `.ci/run` (`make test`) on a
  clean clone of commit {COMMIT}, 2026-12-26, with an empty HOME (every row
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
their values; the records of runs E to H follow it.

{TABLE}

The records outside CI are these.

| Record | Result | Run |
|---|---|---|
| Rated range, adaptive mode, zero bit errors, 6 sigma, latency 3.5 us | {RANGE_ROW} | F |
| Adaptive mode with the host clock 2.5 us early, tt | {SHIFT_ROW} | F |
| Bit errors, model, 10,220 bits with the .noise sigma at bb_out, adaptive mode 20, 30 and 500 mV | {BER_ROW} | H |
| Bit errors, model, pin-set mode, 30 mV code 3 and 15 mV code 1 | {BERPIN_ROW} | H |
| Carrier through the whole sequence, transistors at tt | {SEARCH_ROW} | H |
| Adaptive mode at 20 mV at tt with seeded noise at the OTA input (transistors) | 0 bit errors, least margin 7.11 sigma against 8.30 without the noise, 2.23 mV rms carried at bb_out | H |
| Offset after trim, 100 mismatch samples, tt | 1.22 mV worst, 0 of 100 above 1.5 mV | E |
| Crossings of the specification's ranges | pseudo-resistor 13.3 pA (3 rows, out of reach) and gmin of bb_out 0.146 mV (2 rows, the solver); OTA second pole 2.38 GBW or more at every crossing after the resize | G |

### Area

The drawn core measures 9,556 um2 (58.62 by 162.45 um, core.area_um2, run
C). The other leaves are not drawn yet; scripts/leaf_area.py estimates their
area from their devices (drawn areas of transistors, MIM capacitors and
resistors, with no spacing or wiring): bias 22,544 um2, detector 6,303 um2,
baseband 4,046 um2, levels 6,642 um2. The trim logic's cells take 3,909 um2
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
