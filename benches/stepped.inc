* ==============================================================================
* stepped.inc : chain run from a supply step, pattern and trip ramp
* ==============================================================================
* The supply steps up in 1 us with no operating point, because the extracted
* core's operating point of the settle state does not converge at ss_cold.
* rst_n is held for 500 us while the bias settles through its switches. A
* deck includes the receiver's wiring and sets clock_shift and adapt
* (host.inc), t_lead (chain.inc), the trip ramp (pattern.inc) and a burst of
* burst_bits bits at burst_peak, t_lead before tp, before it includes this
* file.
.param t_ramp       = 1u
.param v_start      = 0
.param t_rst        = 500u
.param t_start      = 510u
.param t_again      = 1
.param clock_pulses = 0
.include benches/host.inc
.include benches/chain.inc
.include benches/front.inc
.include benches/decode.inc
.tran 500n {t_stop} uic

* carrier: the burst, then the pattern and trip ramp
.param t_burst = {tp - t_lead}
.param t_quiet = {t_burst + 10u*burst_bits}
Vpre env pat pwl(0 0 {t_burst} 0 {t_burst+20n} {burst_peak/rf_peak}
+                {t_quiet} {burst_peak/rf_peak} {t_quiet+20n} 0)
.include benches/pattern.inc
