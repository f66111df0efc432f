* adaptshift : adaptive mode with the host clock a quarter bit early
* ==============================================================================
* adaptshift.sp : the adaptive bench, clock edges 2.5 us before the centres
* ==============================================================================
* The host's clock, which samples the levels and reads data, runs a quarter
* bit ahead of the bit centres. Each sample then falls 2.5 us before the
* centre, where a bit that follows an edge has not settled.
* The trip ramp waits for the re-zero that the idle bits after the pattern
* start, and peaks at 30 mV at most, so that the levels start from the floor
* and the ramp's slope at the trips stays that of the pin-set ramp.
.param ramp_delay  = 600u
.param ramp_top    = {min(1, 0.03/rf_peak)}
.param clock_shift = -2.5u
.param adapt       = 1
.param t_lead      = 0
.param burst_peak  = 0
.param burst_bits  = 4
.include cells/rx_analog.spice
.include benches/stepped.inc
.end
