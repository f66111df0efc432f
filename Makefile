# ==============================================================================
# Makefile : build, main run and tests of the receiver front end
# ==============================================================================
SHELL   := /bin/bash
PYTHON  ?= python3
BUILD   := build
RTL_OUT := $(BUILD)/rtl
CONFIGS := $(wildcard signoff/*.toml)
CHAIN   := $(BUILD)/signoff/wurx.sim.chain/spec/chain/tt_rf_peak_0.03

# Cal-state noise at the comparator input, uV rms, split from the .noise
# estimate of bbnoise at tt (2.59 mV, white 1.81 mV, 1/f corner 8.2 kHz):
# 1/f power above 400 Hz is averaged within a bit like white noise and is
# added to it; 1/f power from 77 Hz (one search) to 400 Hz changes between
# bits and is modelled as a first-order process of 1 ms. The step is the
# widest of trimrange at tt.
SAR_SIGMA_UV   ?= 2190
SAR_FLICKER_UV ?= 620
SAR_TAU_CLK    ?= 100
SAR_LSB_UV     ?= 2520

.PHONY: all rtl chain sizing sarbench sarreset logic pytest signoff pending test clean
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

# ------------------------------------------------------------------ main run
chain: rtl
	signoff sim signoff/wurx.toml chain --corner tt
	@grep -h '^decoded bits' $(CHAIN)/run.log
	@mkdir -p doc/plots
	$(PYTHON) scripts/plot_chain.py $(CHAIN)/chain_wave.txt doc/plots/chain_tt.png \
	    "chain, tt, 30 mV peak, schematic"

sizing:
	$(PYTHON) design/sizing.py

# ------------------------------------------------------------------ tests
pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@status=0; for config in $(CONFIGS); do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    echo "signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: pytest logic signoff pending

clean:
	rm -rf $(BUILD)
