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
.end
