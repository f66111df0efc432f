* chain : trim search then the wake pattern through the front end
* ==============================================================================
* chain.sp : trim search, wake pattern and trip ramp, from a supply step
* ==============================================================================
* The supply steps up in 1 us with no operating point, because the extracted
* core's operating point of the settle state does not converge at ss_cold.
* rst_n is held for 500 us while the bias settles through its switches.
.param t_ramp  = 1u
.param v_start = 0
.param t_rst   = 500u
.param t_start = 510u
.param t_again = 1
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
