* chainon : carrier on from power-up, then the wake pattern
* ==============================================================================
* chainon.sp : carrier present through reset and the bias release
* ==============================================================================
.param t_ramp  = 1u
.param v_start = {vdd}
.param t_rst   = 20u
.param t_start = 30u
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
.tran 500n {t_stop}

* From the operating point, which converges at tt, where this bench runs. A
* steady carrier from the start through reset, the bias release and the
* first 300 us after start, which cal must keep off the detector, then the
* same pattern and trip ramp as chain. A carrier through the whole search is
* too long a record for this bench.
Vpre env pat pwl(0 1 {t_start+300u} 1 {t_start+300.02u} 0)
.include benches/pattern.inc
.end
