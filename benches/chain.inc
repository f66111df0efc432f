* ==============================================================================
* chain.inc : search timing of a chain run
* ==============================================================================
* The clock counts must equal the parameters of trim_sar. A deck sets
* t_start and t_again (front.inc), t_lead, added to the two bits between done
* and the pattern, and ramp_delay, the delay of the trip ramp (pattern.inc),
* which the stop time includes, before it includes this file. The pattern
* at tp follows the last sequence, which done_rise counts, and the deck stops
* with no figure when done comes later than two bits before it.
.param samples        = 19
.param bias_clocks    = 25
.param settle_clocks  = 200
.param release_clocks = 20
.param cc_clocks      = 2
.param t_search = {(4 + bias_clocks + settle_clocks + 5*(samples + 2) + release_clocks + cc_clocks)*10u}
.param t_go     = {t_again < 0.5 ? t_again + 30u : t_start}
.param done_rise = {t_again < 0.5 ? 2 : 1}
.param tp       = {10u*ceil((t_go + t_search)/10u) + 20u + t_lead}
.param t_stop   = {tp + 380u + ramp_delay}
Vp_tp     p_tp     0 {tp}
Vp_start  p_start  0 {t_go}
Vp_rise   p_rise   0 {done_rise}
Rp_tp     p_tp     0 1meg
Rp_start  p_start  0 1meg
Rp_rise   p_rise   0 1meg

* At the default reltol of 1e-3 each time step may leave an error of up to
* 0.25 mV on vgb and the other nodes held by pseudo-resistors, and during a
* burst these errors add up to a false baseline rise of several mV at ss_cold.
.option reltol=1e-4
