# ==============================================================================
# constraint.sdc : clock, ports and derates of trim_sar
# ==============================================================================
source /opt/signoff/sdc.tcl

current_design trim_sar

# ------------------------------------------------------------------ clock
# host's 100 kHz sampling clock, ns
create_clock -name clk -period 10000 [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ------------------------------------------------------------------ ports
set inputs  [get_ports {rst_n start cmp adapt}]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk rst_n start cmp adapt}]
set_load 0.010 $outputs

# ------------------------------------------------------------------ derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ------------------------------------------------------------------ port budgets
# start and rst_n come from the host's registers on the same clock, so the
# release of rst_n is timed for recovery and removal like start. cmp comes
# from the comparator into a two-flop synchroniser and into the decision
# flop of the level sampler. adapt is static and is timed like the others.
# The host samples done, and the switch drivers of the analog take the other
# outputs, both a clock later. The host gets a fifth of the period each way,
# and its registers are taken to switch no sooner than 0.5 ns after the
# clock.
set outside [at_mean_arrival clk]
set_input_delay  {*}$outside -max 2000 $inputs
set_input_delay  {*}$outside -min 0.5  $inputs
set_output_delay {*}$outside -max 2000 $outputs
set_output_delay {*}$outside -min 0    $outputs
