* recover : a 1 V burst, the host's recovery sequence, then the pattern
* ==============================================================================
* recover.sp : overload far above the rated input, reset and start again
* ==============================================================================
* From a supply ramp, as in powerup, the first sequence ends about 3.6 ms
* after start. A 1 V peak burst of 20 us follows, then the host pulses rst_n for 20 us and start again, and
* the pattern at 30 mV follows the second done.
.param t_ramp  = 20u
.param v_start = 0
.param t_rst   = 520u
.param t_start = 530u
.param t_burst = 4.3m
.param t_again = {t_burst + 200u}
.param clock_pulses = 0
.param t_lead  = 0
.param ramp_delay = 0
.param ramp_top   = 1
.param clock_shift  = 0
.param adapt        = 0
.param rf_peak = 0.030
.param burst   = {1/rf_peak}
.include cells/rx_analog.spice
.include benches/host.inc
.include benches/chain.inc
.include benches/front.inc
.include benches/decode.inc
.tran 500n {t_stop} uic

Vpre env pat pwl(0 0 {t_burst} 0 {t_burst+20n} {burst} {t_burst+20u} {burst} {t_burst+20.02u} 0)
.include benches/pattern.inc

* ------------------------------------------------------------------ overload
* bb_out against vref 1 us before the burst and 1 us before the second
* reset, which comes 30 us before the last start and 200 us after the burst
.control
let t_before = t_start - 231u
let t_stuck = t_start - 31u
meas tran bb_before_burst find baseline at=$&t_before
meas tran bb_after_burst  find baseline at=$&t_stuck
let burst_shift_mv = (bb_after_burst - bb_before_burst)*1000
echo "burst_shift_mv = $&burst_shift_mv"
.endc
.end
