* ==============================================================================
* chain.inc : front end, trim search and bit-centre decoding
* ==============================================================================
* ------------------------------------------------------------------ timing
* samples must equal SAMPLES of trim_sar; the deck stops with no figure when
* done comes later than two bits before the pattern.
.param samples  = 255
.param t_start  = 30u
.param t_search = {(6 + 5*(samples + 2))*10u}
.param tp       = {10u*ceil((t_start + t_search)/10u) + 20u}
.param t_stop   = {tp + 120u}
Vp_tp     p_tp     0 {tp}
Vp_start  p_start  0 {t_start}
Rp_tp     p_tp     0 1meg
Rp_start  p_start  0 1meg
.tran 500n {t_stop}

* At the default reltol of 1e-3 each time step may leave an error of up to
* 0.25 mV on vgb and the other nodes held by pseudo-resistors, and during a
* burst these errors add up to a false baseline rise of several mV at ss_cold.
.option reltol=1e-4

* ------------------------------------------------------------------ stimulus
* host controls, 20 ns edges
Vrst  rst_src   0 pwl(0 0 20u 0 20.02u {vdd})
Vst   start_src 0 pwl(0 0 {t_start} 0 {t_start+20n} {vdd} {t_start+40u} {vdd} {t_start+40.02u} 0)
Vthr1 thr1_src  0 {vdd}
Vthr0 thr0_src  0 0
Vhys  hyst_src  0 {vdd}

Vcar car 0 sin(0 1 13.56meg)
Brf  rf_src 0 v = {rf_peak}*v(env)*v(car)
Rrf  rf_src rf_in 1k

* ------------------------------------------------------------------ device under test
Vdd   vdd  0 {vdd}
Ibias ibias 0 100n
Xrx vdd 0 rf_in ibias thr1 thr0 hyst_en sar_cal sar_trim4 sar_trim3 sar_trim2 sar_trim1 sar_trim0 data rx_analog
