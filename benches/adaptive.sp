* adaptive : wake pattern in the adaptive threshold mode, from a supply step
* ==============================================================================
* adaptive.sp : search, then the pattern with one pin setting at any amplitude
* ==============================================================================
* As chain, with adapt high, thr pins low and hysteresis off for every
* carrier peak. The levels are cleared while the sequence runs, so the
* pattern's two idle bits meet the floor and its first one is written whole.
* The trip ramp waits for the re-zero that the idle bits after the pattern
* start, and peaks at 30 mV at most, so that the levels start from the floor
* and the ramp's slope at the trips stays that of the pin-set ramp.
.param ramp_delay  = 600u
.param ramp_top    = {min(1, 0.03/rf_peak)}
.param clock_shift = 0
.param adapt       = 1
.param t_lead      = 0
.param burst_peak  = 0
.param burst_bits  = 4
.include cells/rx_analog.spice
.include benches/stepped.inc
.end
