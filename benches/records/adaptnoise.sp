* adaptnoise : adaptive mode with the OTA's noise in the transient
* ==============================================================================
* adaptnoise.sp : the adaptive bench on the wiring with a seeded noise source
* ==============================================================================
* build/records/rx_noisy.spice is rx_analog with Gaussian steps at the OTA's
* input (scripts/noisy_wiring.py, make noise-record), sized so that bb_out
* carries about the .noise estimate at the comparator input. The pattern
* comes 200 us after done, and bb_out's spread over the idle bits before it
* is printed as the noise that the run carried.
.param ramp_delay  = 600u
.param ramp_top    = {min(1, 0.03/rf_peak)}
.param clock_shift = 0
.param adapt       = 1
.param t_lead      = 200u
.param burst_peak  = 0
.param burst_bits  = 4
.include build/records/rx_noisy.spice
.include benches/stepped.inc

* ------------------------------------------------------------------ noise carried
.control
let t_quiet0 = tp - 180u
let t_quiet1 = tp - 5u
meas tran bb_mean avg baseline from=$&t_quiet0 to=$&t_quiet1
let deviation = baseline - bb_mean
meas tran bb_noise rms deviation from=$&t_quiet0 to=$&t_quiet1
let transient_noise_mv = bb_noise*1000
echo "transient_noise_mv = $&transient_noise_mv"
.endc
.end
