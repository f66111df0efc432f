# ==============================================================================
# Makefile : build, main run and tests of the receiver front end
# ==============================================================================
SHELL   := /bin/bash
PYTHON  ?= python3
BUILD   := build
RTL_OUT := $(BUILD)/rtl
CONFIGS := $(wildcard signoff/*.toml)
CHAIN   := $(BUILD)/signoff/wurx.sim.chain/spec/chain/tt_rf_peak_0.03
GDS     := $(BUILD)/gds/core.gds

# Noise at the comparator input during the search, uV rms, with the baseband
# as a follower (cal high, Cf shorted). It is split from the .noise estimate
# of bbnoise at tt (0.127 mV, white 0.107 mV, 1/f corner 7.6 kHz) as in
# design/sizing.py, for 19 samples a bit: a bit takes 21 clocks (4.76 kHz)
# and a search 105 (0.95 kHz). The white part and the 1/f power above the bit
# rate are averaged within a bit and make up SAR_SIGMA_UV. The 1/f power from
# the search rate to the bit rate changes between bits and is modelled as a
# first-order process whose corner sits at the geometric mean of the two
# rates (75 us). The step is the widest of trimrange at tt. `make sizing`
# prints the same figures as sarbench_*.
SAR_SIGMA_UV   ?= 115
SAR_FLICKER_UV ?= 27
SAR_TAU_CLK    ?= 7
SAR_LSB_UV     ?= 2520

.PHONY: all rtl chain sizing sarbench sarreset sarflow logic pytest signoff schematic pending test clean
.DELETE_ON_ERROR:

all: chain

# ------------------------------------------------------------------ logic
rtl: $(RTL_OUT)/trim_sar.vvp

$(RTL_OUT)/trim_sar.vvp: rtl/trim_sar.sv
	@mkdir -p $(RTL_OUT)
	iverilog -g2012 -o $@ $<

$(RTL_OUT)/sarbench.vvp: rtl/trim_sar.sv benches/sarbench.sv
	@mkdir -p $(RTL_OUT)
	iverilog -g2012 -o $@ $^

$(RTL_OUT)/sarreset.vvp: rtl/trim_sar.sv benches/sarreset.sv
	@mkdir -p $(RTL_OUT)
	iverilog -g2012 -o $@ $^

sarbench: $(RTL_OUT)/sarbench.vvp
	vvp -n $< +sigma_uv=$(SAR_SIGMA_UV) +flicker_uv=$(SAR_FLICKER_UV) \
	    +tau_clk=$(SAR_TAU_CLK) +lsb_uv=$(SAR_LSB_UV) +searches=1000 +seed=1 \
	    | tee $(RTL_OUT)/sarbench.log
	@grep -q '^failures = ' $(RTL_OUT)/sarbench.log

sarreset: $(RTL_OUT)/sarreset.vvp
	vvp -n $< | tee $(RTL_OUT)/sarreset.log
	@grep -q '^unknown_outputs = ' $(RTL_OUT)/sarreset.log

logic: sarbench sarreset

# ------------------------------------------------------------------ logic flow
# trim_sar through the kit's OpenROAD flow, routed and timed at the slow and
# fast Liberty. Its outputs go to SIGNOFF_DIR when signoff runs it.
sarflow:
	$(PYTHON) flow/sarflow.py $${SIGNOFF_DIR:-$(BUILD)/sarflow}

# ------------------------------------------------------------------ main run
chain: rtl $(GDS)
	signoff sim signoff/wurx.toml chain --corner tt
	@grep -h '^decoded bits' $(CHAIN)/run.log
	@mkdir -p doc/plots
	$(PYTHON) scripts/plot_chain.py $(CHAIN)/chain_wave.txt doc/plots/chain_tt.png \
	    "chain, tt, 30 mV peak, extracted core"

sizing:
	$(PYTHON) design/sizing.py

# ------------------------------------------------------------------ layout
.PHONY: layout layout-plot

layout:
	$(PYTHON) layout/core.py $(GDS)

$(GDS): layout/core.py
	$(PYTHON) layout/core.py $@

layout-plot: $(GDS)
	@mkdir -p doc/plots
	$(PYTHON) scripts/plot_layout.py $(GDS) doc/plots/core_layout.png 420

# ------------------------------------------------------------------ tests
pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl $(GDS)
	@status=0; for config in $(CONFIGS); do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    echo "signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# The chain rows are also shown on the schematic of the drawn core.
schematic: rtl
	signoff sim signoff/wurx.toml chain --schematic -j 3 --out $(BUILD)/schematic

# The schematic chain runs beside the configured runs, which take the
# other cores.
test: pytest logic
	$(MAKE) --no-print-directory -j 2 signoff schematic
	@$(MAKE) --no-print-directory pending
	@echo "core-minutes of the ngspice runs, each run's time on one core:"
	@$(PYTHON) scripts/bench_time.py $(BUILD)/signoff/wurx/spec $(BUILD)/signoff/core/spec \
	    $(BUILD)/signoff/ota/spec $(BUILD)/schematic/spec

clean:
	rm -rf $(BUILD)

# ------------------------------------------------------------------ crossings and mismatch
# Records outside CI. Every run gets its own folder, and xargs keeps two
# simulations going at most, each signoff sim on one core.
CROSS_CONFIG     := design/crossings.toml
CROSS_OUT        := $(BUILD)/crossings
CROSS_BENCHES    := biascur detlaw pseudor opgmin otaol cmptrip trimrange loop loopsettle
CROSS_CORNERS    := ss_hot_lv ff_hot_lv ff_cold_hv sf_tt fs_tt ss_passlow ff_passhigh
MISMATCH_OUT     := $(BUILD)/mismatch
MISMATCH_SAMPLES ?= 100
MISMATCH_SEED    ?= 0
MISMATCH_JOBS    ?= 2

.PHONY: crossings mismatch

# A failed or missed run is written into the table, so the runs never stop make.
crossings:
	@rm -rf $(CROSS_OUT) && mkdir -p $(CROSS_OUT)
	@for bench in $(CROSS_BENCHES); do for corner in $(CROSS_CORNERS); do \
	    echo "$$bench $$corner"; \
	done; done | xargs -P 2 -L 1 sh -c \
	    'echo "signoff sim $(CROSS_CONFIG) $$0 --corner $$1"; \
	     signoff sim $(CROSS_CONFIG) $$0 --corner $$1 --samples 0 -j 1 \
	         $$([ $$0 = otaol ] && echo --schematic) \
	         --out $(CROSS_OUT)/$$0.$$1 > $(CROSS_OUT)/$$0.$$1.log 2>&1; true'
	$(PYTHON) scripts/crossings_table.py --config $(CROSS_CONFIG) --runs $(CROSS_OUT) \
	    --benches "$(CROSS_BENCHES)" --corners "$(CROSS_CORNERS)" \
	    --command "make crossings" --out doc/results/crossings.rst

mismatch: rtl $(GDS)
	@rm -rf $(MISMATCH_OUT) && mkdir -p $(MISMATCH_OUT)
	signoff sim signoff/wurx.toml trim --corner tt --samples $(MISMATCH_SAMPLES) \
	    --seed $(MISMATCH_SEED) -j $(MISMATCH_JOBS) --out $(MISMATCH_OUT)/trim 2>&1 | tee $(MISMATCH_OUT)/trim.log
	signoff sim signoff/wurx.toml trimrange --corner tt,ss_cold,ff_hot --samples 0 -j 2 \
	    --out $(MISMATCH_OUT)/trimrange 2>&1 | tee $(MISMATCH_OUT)/trimrange.log
	$(PYTHON) scripts/mismatch_table.py --config signoff/wurx.toml --runs $(MISMATCH_OUT) \
	    --samples $(MISMATCH_SAMPLES) --seed $(MISMATCH_SEED) \
	    --command "make mismatch MISMATCH_SAMPLES=$(MISMATCH_SAMPLES) MISMATCH_SEED=$(MISMATCH_SEED)" \
	    --out doc/results/mismatch.rst

# ------------------------------------------------------------------ input range
# The adaptive threshold mode at each carrier peak and corner on the extracted
# core, and at tt with the host clock 2.5 us early (adaptshift), a record
# outside CI. Four runs go at a time, each signoff sim on one core in a
# folder of its own.
RANGE_OUT        := $(BUILD)/range
RANGE_AMPLITUDES := 0.02 0.03 0.045 0.06 0.1 0.2 0.3 0.5
RANGE_CORNERS    := tt ss_cold ff_hot

.PHONY: range

# A failed run is written into the table, so the runs never stop make. Each
# log ends with the exit status of its signoff sim, which tells range_table.py
# whether the run failed.
range: rtl $(GDS)
	@rm -rf $(RANGE_OUT) && mkdir -p $(RANGE_OUT)
	@for amplitude in $(RANGE_AMPLITUDES); do \
	    for corner in $(RANGE_CORNERS); do \
	        echo "signoff/wurx.toml adaptive $$corner $$amplitude $$corner.$$amplitude"; \
	    done; \
	    echo "design/records.toml adaptshift tt $$amplitude shift.tt.$$amplitude"; \
	done | xargs -P 4 -L 1 sh -c \
	    'echo "signoff sim $$0 $$1 --corner $$2 --at rf_peak=$$3"; \
	     signoff sim $$0 $$1 --corner $$2 --at rf_peak=$$3 -j 1 \
	         --out $(RANGE_OUT)/$$4 > $(RANGE_OUT)/$$4.log 2>&1; \
	     echo "signoff sim exit status $$?" >> $(RANGE_OUT)/$$4.log'
	$(PYTHON) scripts/range_table.py --config signoff/wurx.toml --early-config design/records.toml \
	    --runs $(RANGE_OUT) --amplitudes "$(RANGE_AMPLITUDES)" --corners "$(RANGE_CORNERS)" \
	    --command "make range" --out doc/results/range.rst

# ------------------------------------------------------------------ datasheet
# The plots of doc/datasheet.rst, drawn from the folders of one run.
# PLOT_RUN must hold spec/chain (tt at two or more carrier peaks, 15 and
# 30 mV among them), spec/trimrange and spec/loop at tt, ss_cold and ff_hot,
# and spec/powerup at tt, with loop.sp and powerup.sp of this tree, which
# write the loop gain and the power-up wave. PLOT_MODEL is an optional file
# of the model's step, carrier peak and step in V.
PLOT_RUN   ?= $(BUILD)/signoff/wurx
PLOT_LABEL ?= extracted core, run in $(PLOT_RUN)
PLOT_MODEL ?=
PLOTS_OUT  := $(BUILD)/plots
DETECTOR   := $(PLOTS_OUT)/detector_tt.txt

.PHONY: detector-steps plots datasheet-pdf

# The detector's steps at the comparator input come from the held ones of
# the chain runs at tt, because detlaw.sp fixes its own amplitudes.
detector-steps:
	@mkdir -p $(PLOTS_OUT)
	$(PYTHON) scripts/plot_datasheet.py detector $(PLOT_RUN) $(DETECTOR)

plots: detector-steps
	@mkdir -p doc/plots
	$(PYTHON) scripts/plot_datasheet.py plots $(PLOT_RUN) "$(PLOT_LABEL)" doc/plots \
	    --detector $(DETECTOR) $(if $(PLOT_MODEL),--model $(PLOT_MODEL))

# rst2pdf is Debian's package of that name.
datasheet-pdf: doc/datasheet.rst
	@mkdir -p $(BUILD)
	rst2pdf doc/datasheet.rst -o $(BUILD)/datasheet.pdf

# ------------------------------------------------------------------ model
# Block runs at tt set the parameters of model/wurx.va, then the model and
# the transistors take the same carrier step. The run leaves the card of
# its parameters in $(MODEL_OUT)/spec/model/tt/wurx.model.
MODEL_OUT := $(BUILD)/model

.PHONY: model

model: $(GDS)
	signoff sim signoff/wurx.toml model --corner tt -j 1 --out $(MODEL_OUT)

# ------------------------------------------------------------------ model records
# Long records on the compiled model with trim_sar in Icarus, outside CI.
# record-corners runs the model bench and the receive-state noise (rxsigma,
# the sigma of the chain's margins, at code 0 for the adaptive mode and at
# codes 1 and 3) at tt, ss_cold and ff_hot, once for all the records named
# in one make command. Each record writes its table into doc/results/ and
# its runs under $(RECORDS_OUT)/. At most three processes run: the model
# bench takes two beside rxsigma, and search-record keeps two model runs
# beside its transistor run. Run without make -j.
RECORDS_OUT      := $(BUILD)/records
RECORDS_CORNERS  := $(RECORDS_OUT)/corners
RECORDS_JOBS     := 3
RECORDS_BITS     ?= 10220
RECORDS_SEED     ?= 1
SWEEP_SEED       ?= 101
SEARCH_FRAMES    ?= 834
SWEEP_AMPLITUDES := 0.005 0.0075 0.01 0.0125 0.015 0.02 0.025 0.03
ADAPT_AMPLITUDES := 0.015 0.02 0.03 0.06 0.15 0.3 0.5
SWEEP_CORNERS    := tt ss_cold ff_hot
MODEL_STEP       := $(PLOTS_OUT)/model_step_tt.txt
RECORDS_COMMAND   = make $(or $(MAKECMDGOALS),$@)

.PHONY: record-corners ber sweep search-record model-step records

# A missed row of the model bench still leaves its card; a missing card or
# sigma stops the record that needs it.
record-corners: rtl $(GDS)
	@rm -rf $(RECORDS_CORNERS) && mkdir -p $(RECORDS_CORNERS)
	nice -n 5 signoff sim signoff/wurx.toml model --corner tt,ss_cold,ff_hot -j 2 \
	    --out $(RECORDS_CORNERS)/model > $(RECORDS_CORNERS)/model.log 2>&1 & \
	nice -n 5 signoff sim design/records.toml rxsigma --corner tt,ss_cold,ff_hot --at code=0,1,3 -j 1 \
	    --out $(RECORDS_CORNERS)/rxsigma > $(RECORDS_CORNERS)/rxsigma.log 2>&1; \
	wait; true
	@grep -h -e '^model ' -e '^rxsigma ' $(RECORDS_CORNERS)/model.log $(RECORDS_CORNERS)/rxsigma.log || true

ber: record-corners
	@rm -rf $(RECORDS_OUT)/ber
	nice -n 5 $(PYTHON) scripts/model_records.py ber --corner-runs $(RECORDS_CORNERS) --runs $(RECORDS_OUT)/ber \
	    --bits $(RECORDS_BITS) --seed $(RECORDS_SEED) -j $(RECORDS_JOBS) \
	    --command "$(RECORDS_COMMAND) RECORDS_BITS=$(RECORDS_BITS) RECORDS_SEED=$(RECORDS_SEED)" \
	    --out doc/results/model_ber.rst

sweep: record-corners
	@rm -rf $(RECORDS_OUT)/sweep
	nice -n 5 $(PYTHON) scripts/model_records.py sweep --corner-runs $(RECORDS_CORNERS) --runs $(RECORDS_OUT)/sweep \
	    --amplitudes "$(SWEEP_AMPLITUDES)" --adaptive-amplitudes "$(ADAPT_AMPLITUDES)" --corners "$(SWEEP_CORNERS)" \
	    --bits $(RECORDS_BITS) --seed $(SWEEP_SEED) -j $(RECORDS_JOBS) \
	    --command "$(RECORDS_COMMAND) RECORDS_BITS=$(RECORDS_BITS) SWEEP_SEED=$(SWEEP_SEED)" \
	    --out doc/results/model_sweep.rst

# The transistor run (design/records.toml, bench carrierseq, 12 minutes at
# tt on a free core) is started by the script beside the model runs.
search-record: record-corners
	@rm -rf $(RECORDS_OUT)/search
	nice -n 5 $(PYTHON) scripts/model_records.py search --corner-runs $(RECORDS_CORNERS) \
	    --runs $(RECORDS_OUT)/search --frames $(SEARCH_FRAMES) -j $(RECORDS_JOBS) \
	    --command "$(RECORDS_COMMAND) SEARCH_FRAMES=$(SEARCH_FRAMES)" --out doc/results/model_search.rst

# The model's step at tt for the datasheet plot:
# make model-step plots PLOT_MODEL=build/plots/model_step_tt.txt
model-step: record-corners
	@rm -rf $(RECORDS_OUT)/step
	nice -n 5 $(PYTHON) scripts/model_records.py step --corner-runs $(RECORDS_CORNERS) --runs $(RECORDS_OUT)/step \
	    -j $(RECORDS_JOBS) --out $(MODEL_STEP)

records: ber sweep search-record model-step

# ------------------------------------------------------------------ noise in the transient
# The adaptive mode at 20 mV at tt with a seeded noise source at the OTA
# input (scripts/noisy_wiring.py), beside the same run without it, a record
# outside CI.
NOISE_OUT   := $(BUILD)/records/noise
NOISE_STEP  ?= 1u
NOISE_SIGMA ?= 128u

.PHONY: noise-record

noise-record: rtl $(GDS)
	@rm -rf $(NOISE_OUT) && mkdir -p $(NOISE_OUT)
	$(PYTHON) scripts/noisy_wiring.py cells/rx_analog.spice $(BUILD)/records/rx_noisy.spice \
	    --step $(NOISE_STEP) --sigma $(NOISE_SIGMA)
	signoff sim design/records.toml adaptnoise --corner tt --at rf_peak=0.02 -j 1 \
	    --out $(NOISE_OUT)/noisy > $(NOISE_OUT)/noisy.log 2>&1 & \
	signoff sim signoff/wurx.toml adaptive --corner tt --at rf_peak=0.02 -j 1 \
	    --out $(NOISE_OUT)/quiet > $(NOISE_OUT)/quiet.log 2>&1; \
	wait; cat $(NOISE_OUT)/noisy.log $(NOISE_OUT)/quiet.log
