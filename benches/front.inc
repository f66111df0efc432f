* ==============================================================================
* front.inc : supplies, host pins, carrier and the front end of a chain run
* ==============================================================================
* A deck sets t_ramp and v_start (the supply at time zero), t_rst (reset
* released), t_start (start pulse) and t_again (a second reset of 20 us and
* a second start 30 us later, past the end of the run where not wanted)
* before it includes this file.

* ------------------------------------------------------------------ threshold
* Code 3 (44 mV) with hysteresis for the 30 mV range, code 1 (13.5 mV)
* without it below. Sampled at bit centres, a one must cross the upper trip
* and a zero the lower, so hysteresis only costs margin where the eye is
* small. The adaptive mode has one setting for every amplitude, thr pins
* low and hysteresis off.
.param thr_code = {adapt > 0.5 ? 0 : (rf_peak > 0.02 ? 3 : 1)}
.param hyst     = {adapt > 0.5 ? 0 : (rf_peak > 0.02 ? 1 : 0)}
Vp_thr    p_thr    0 {thr_code}
Rp_thr    p_thr    0 1meg
Vp_hyst   p_hyst   0 {hyst}
Rp_hyst   p_hyst   0 1meg

* ------------------------------------------------------------------ host pins
* 20 ns edges, each through 1 kOhm (host.inc)
Vrst  rst_src   0 pwl(0 0 {t_rst} 0 {t_rst+20n} {vdd} {t_again} {vdd} {t_again+20n} 0
+                     {t_again+20u} 0 {t_again+20.02u} {vdd})
Vst   start_src 0 pwl(0 0 {t_start} 0 {t_start+20n} {vdd} {t_start+40u} {vdd} {t_start+40.02u} 0
+                     {t_again+30u} 0 {t_again+30.02u} {vdd} {t_again+70u} {vdd} {t_again+70.02u} 0)
Vthr1 thr1_src  0 {thr_code >= 2 ? vdd : 0}
Vthr0 thr0_src  0 {thr_code == 1 || thr_code == 3 ? vdd : 0}
Vhys  hyst_src  0 {hyst*vdd}

* ------------------------------------------------------------------ carrier
Vcar car 0 sin(0 1 13.56meg)
Brf  rf_src 0 v = {rf_peak}*v(env)*v(car)
Rrf  rf_src rf_in 1k

* ------------------------------------------------------------------ supplies
Vdd   vdd   0 pwl(0 {v_start} {t_ramp} {vdd})
Vddd  vddd  0 pwl(0 {v_start} {t_ramp} {vdd})
Ibias ibias 0 pwl(0 {v_start/vdd*100n} {t_ramp} 100n)

* ------------------------------------------------------------------ device under test
Xrx vdd 0 rf_in ibias thr1 thr0 hyst_en sar_cal sar_trim4 sar_trim3 sar_trim2 sar_trim1 sar_trim0
+   sar_settle_bias sar_settle_cf sar_settle_cc data adapt sar_track_a sar_track_b sar_share_a_one sar_share_a_zero
+   sar_share_b_one sar_share_b_zero sar_copy_one sar_clear_levels rx_analog
