* burst : a burst at the top of the rated range, then a 20 mV frame
* ==============================================================================
* burst.sp : adaptive mode, strong burst, idle count and re-zero, weak pattern
* ==============================================================================
* Four ones at 500 mV start 700 us before the pattern. Their last one is
* followed by the idle count of zeros, which makes trim_sar clear the levels
* and short Cf with rf_in shorted (the re-zero, 42 clocks), and the pattern
* at the row's amplitude comes 0.66 ms after the burst, with no host
* sequence.
* trip ramp after the second re-zero, as in the adaptive bench
.param ramp_delay  = 600u
.param ramp_top    = {min(1, 0.03/rf_peak)}
.param clock_shift = 0
.param adapt       = 1
.param t_lead      = 700u
.param burst_peak  = 0.5
.param burst_bits  = 4
.include cells/rx_analog.spice

* burst times, beside what decode.inc keeps
.control
save v(p_burst) v(p_quiet)
.endc
.include benches/stepped.inc

Vp_burst  p_burst  0 {t_burst}
Rp_burst  p_burst  0 1meg
Vp_quiet  p_quiet  0 {t_quiet}
Rp_quiet  p_quiet  0 1meg

* ------------------------------------------------------------------ after the burst
* bb_out against vref 1 us before the re-zero begins, 16 bits after the
* burst, and how long done is low while the re-zero runs
.control
let t_burst = v(p_burst)[0]
let t_idle = v(p_quiet)[0] + 160u - 1u
meas tran bb_after_burst find baseline at=$&t_idle
let burst_shift_mv = bb_after_burst*1000
echo "burst_shift_mv = $&burst_shift_mv"
meas tran t_done_low when v(done)=$&half fall=1 from=$&t_burst to=$&tp
meas tran t_done_back when v(done)=$&half rise=1 from=$&t_done_low to=$&tp
let rezero_us = (t_done_back - t_done_low)*1e6
echo "rezero_us = $&rezero_us"
.endc
.end
