* chain : trim search then the wake pattern through the front end
* ==============================================================================
* chain.sp : trim search, wake pattern and trip ramp, from a supply step
* ==============================================================================
.param ramp_delay  = 0
.param ramp_top    = 1
.param clock_shift = 0
.param adapt       = 0
.param t_lead      = 0
.param burst_peak  = 0
.param burst_bits  = 4
.include cells/rx_analog.spice
.include benches/stepped.inc
.end
