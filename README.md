# buckwake: wake-up receiver front end on SKY130

buckwake is the analog front end of a wake-up receiver for a wearable patch
monitor, on SkyWater's sky130A process. It turns a 13.56 MHz on-off-keyed
carrier of 30 mV peak, behind a 1 kOhm source, into sliced 100 kb/s data, so
that the host's logic can match an 8-bit wake pattern. It runs from 1.62 V to
1.98 V between 0 C and 70 C, takes a 100 nA reference current and a 100 kHz
sampling clock from the host, and draws about 5.5 uA while receiving.

This is a first cut: every block is a hand-written transistor netlist,
simulated as a schematic with junction areas and estimated wire loads. The
drawn core, the Verilog-A model and the routed trim logic come later.

## 1 Block diagram

The carrier is AC-coupled onto a subthreshold PMOS source follower, whose
source is held by C_hold, so the follower rectifies and its output falls while
the carrier is on. A capacitive-feedback stage of gain 40 around a two-stage
Miller OTA amplifies that step, a continuous-time hysteresis comparator with a
5-bit offset-trim current DAC slices it, and a successive-approximation search
in SystemVerilog sets the trim code with rf_in shorted.

```
          C_ac           R_g to vgb          Cf || pseudo-R
 rf_in ---||---+--- gate --[PMOS follower]-- det_out --Cin--+--[OTA]--+-- bb_out --[comparator + trim DAC]-- data
  (1 kOhm  [cal short                          |            |   vref  |                ^  inn = vthr
   source)  to vss]                          C_hold         +---------'                |
                                                                      trim[4:0], cal, hyst_en, thr[1:0]
 ibias --[bias: mirrors, vref foot and vthr ladder (res_high_po), vgb, filters]          |
 clk, rst_n, start ------------------------------------------------------ [trim_sar] --+--> done
```

## 2 Results

Every figure below is a schematic simulation (transistors with junction
areas and estimated wire loads, no extracted layout). The decode, supply,
cal-step and offset rows come from `signoff sim` runs of chain at tt,
ss_cold and ff_hot and of trim at tt on commit dde0942, 2026-12-25, and the
other rows from one run of `signoff run signoff/wurx.toml` on commit
f3bbd56, 2026-12-25, whose circuits and decks have not changed since.
Section 3 of doc/design_review.rst names the same runs. Nothing here is from
the model or from an extracted layout yet. The worst value over the corners
asked for is given.

| Row | Limit | Result | Corners | Status |
|---|---|---|---|---|
| Bit errors, 30 mV peak | 0 | 0 | tt, ss_cold, ff_hot | met |
| Bit errors, 15 mV peak | 0 | 0 | tt | met |
| Supply current while receiving | 10 uA | 5.46 uA | tt | met |
| Supply current, stretch | 5 uA | 5.46 uA | tt | missed (stretch) |
| Bit errors, 5 mV peak, stretch | 0 | 5 | tt | missed (stretch) |
| Loop phase margin | 55 deg min | 111.9 deg | all three | met |
| Offset after trim, 20 mismatch samples | 1.5 mV | 1.09 mV | tt | met |
| Offset before trim, 20 samples | reported | 0.59 to 18.0 mV | tt | reported |
| Trim range down and up | 24 mV min | 32.3 and 30.4 mV | all three | met |
| Detector step against the law | 10 % | 6.3 % | all three | met |
| cal step on bb_out | 0.5 mV | 0.31 mV | all three | met |
| Noise at the comparator input, .noise estimate | 2.0 mV | 2.62 mV | tt | pending |
| Searches above 1.5 mV with that noise, estimate | 1 % | 7.5 % | logic bench | pending |
| gmin agreement of bb_out | 0.1 mV | 0.13 mV | ss_cold, ff_hot | pending |
| Pseudo-resistor current at 200 mV | 10 pA | 9.3 pA | all three | met |
| OTA gm2/gm1 and second pole over GBW | 10 and 2.2 min | 11.0 and 2.34 | all three | met |
| OTA GBW | reported | 4.62 to 4.78 MHz | all three | reported |
| Model step, trim logic routing and slack | see limits | not built | | pending |

The decoded pattern at tt and 30 mV is shown in doc/plots/chain_tt.png,
written by `make` from the chain run at tt.


## 3 Files

The table lists where each part lives.

| Path | Contents |
|---|---|
| cells/ | one subcircuit a file: bias, detector, baseband, core (ota, comparator, trim_dac) and the top wiring rx_analog; trim_dac.spice is typed out by cells/trim_dac.py |
| rtl/trim_sar.sv | the trim search, majority of 255 samples a bit |
| benches/ | ngspice decks, one a bench, the shared host interface and measurements, and the logic testbenches |
| design/ | the budget script and its inputs |
| signoff/ | the sign-off configuration, the copy of the locked limits and the pending list |
| tests/ | pytest cases, the planted fault in tests/faults/ |
| doc/ | design review, failure notes, plots |

## 4 Sign-off

The project needs `signoff`, the tested sign-off command of this team
(`signoff help`), together with ngspice 45 with its Icarus bridge, Icarus
Verilog, Yosys and the sky130A PDK under PDK_ROOT. `signoff run
signoff/wurx.toml` simulates every bench at the corners of the locked limits
and holds each figure to its row. Its last line is the verdict, and only
SIGNOFF PASS is signed off. While rows stand in signoff/pending the verdict is
SIGNOFF OPEN, which is not a sign-off.

## 5 Use

| Command | Does |
|---|---|
| `make` | the chain at tt: trim search, then the wake pattern, the decoded bits, and doc/plots/chain_tt.png |
| `make test` | pytest, the logic testbenches, `signoff run` on every configuration in signoff/, and the pending list |
| `make sizing` | the budget and the device sizes it picks |
| `signoff sim signoff/wurx.toml BENCH --corner tt` | one bench at one corner |

.ci/run installs what the tests need and runs `make test`.
