* powerup : supply ramp, host sequence, search and the wake pattern
* ==============================================================================
* powerup.sp : from 0 V with no operating point, then the pattern at 30 mV
* ==============================================================================
* Supply and ibias rise from 0 V in 20 us and no node is given a starting
* value. The host holds rst_n low for 500 us after the ramp, then pulses
* start, and the pattern follows done.
.param t_ramp  = 20u
.param v_start = 0
.param t_rst   = 520u
.param t_start = 530u
.param t_again = 1
.param clock_pulses = 0
.param t_lead  = 0
.param ramp_delay = 0
.param ramp_top   = 1
.param clock_shift  = 0
.param adapt        = 0
.param rf_peak = 0.030
.include cells/rx_analog.spice
.include benches/host.inc
.include benches/chain.inc
.include benches/front.inc
.include benches/decode.inc
.tran 500n {t_stop} uic

* carrier: the pattern and trip ramp alone
Vpre env pat 0
.include benches/pattern.inc

* ------------------------------------------------------------------ datasheet wave
* Supply, vgb, bb_out, references and logic on a 2 us grid from the ramp to
* the end of the run, about 0.3 MB, after the figures of decode.inc.
.control
set run = $curplot
let t_end = time[length(time) - 1]
set t_end = "$&t_end"
setplot new
compose wave_time start=0 stop=$t_end step=2u
setscale wave_time
let vdd    = interpolate({$run}.v(vdd))
let vgb    = interpolate({$run}.v(xrx.vgb))
let bb_out = interpolate({$run}.v(xrx.bb_out))
let vref   = interpolate({$run}.v(xrx.vref))
let vthr   = interpolate({$run}.v(xrx.vcmp))
let data   = interpolate({$run}.v(data))
let done   = interpolate({$run}.v(done))
set wr_singlescale
set wr_vecnames
wrdata powerup_wave.txt vdd vgb bb_out vref vthr data done
.endc
.end
