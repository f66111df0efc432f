* ==============================================================================
* model.inc : compiled model and trim_sar in Icarus, host of the records
* ==============================================================================
* Needs the card of model receiver, the model trim_sar (d_cosim of the
* compiled trim_sar.vvp), the parameters t_rst, t_start, thr_code, hyst and
* adapt, and the sources of env and noise. Clock, reset and start are those of
* host.inc and front.inc. The logic drives the model's pins through bridges
* with 1 ns edges, without the kit's buffers.

* ------------------------------------------------------------------ host
Vdd   vdd     0 {vdd}
Vclk  clk     0 pulse(0 {vdd} 5u 20n 20n 4.98u 10u)
Vrst  rst_n   0 pwl(0 0 {t_rst} 0 {t_rst+20n} {vdd})
Vst   start   0 pwl(0 0 {t_start} 0 {t_start+20n} {vdd} {t_start+40u} {vdd} {t_start+40.02u} 0)
Vthr1 thr1    0 {thr_code >= 2 ? vdd : 0}
Vthr0 thr0    0 {thr_code == 1 || thr_code == 3 ? vdd : 0}
Vhys  hyst_en 0 {hyst*vdd}
Vadpt adapt   0 {adapt*vdd}
Vwin  window  0 pulse(0 1 4.7u 20n 20n 0.48u 10u)

* ------------------------------------------------------------------ trim_sar
* Edges of data under noise are events for Icarus, which cannot step back
* when ngspice rejects a time step, so data is passed to cmp only where the
* logic reads it. The search reads it while cal is high. In the adaptive
* mode the level sampler also takes it at every rising clock edge (the bit
* centres), so it is passed from 0.3 us before each edge to 0.2 us after
* it, and cmp is low for the rest of the bit. The pin-set mode ignores cmp
* once cal has fallen.
Bcmp  cmp     0 v = v(data) * min(1, v(cal) / {vdd} + {adapt} * v(window))
ahost [clk rst_n start cmp adapt] [d_clk d_rst_n d_start d_cmp d_adapt] host_in
asar  [d_clk d_rst_n d_start d_cmp d_adapt]
+     [d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_cal d_done d_settle_bias d_settle_cf d_settle_cc
+      d_track_a d_track_b d_share_a_one d_share_a_zero d_share_b_one d_share_b_zero d_copy_one
+      d_clear_levels] trim_sar
aout  [d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_cal d_done d_settle_bias d_settle_cf d_settle_cc
+      d_track_a d_track_b d_share_a_one d_share_a_zero d_share_b_one d_share_b_zero d_copy_one
+      d_clear_levels]
+     [trim4 trim3 trim2 trim1 trim0 cal done settle_bias settle_cf settle_cc
+      track_a track_b share_a_one share_a_zero share_b_one share_b_zero copy_one clear_levels] host_out
.model host_in  adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n)
.model host_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)

* ------------------------------------------------------------------ model
*   vdd vss env data bb_out trim4 trim3 trim2 trim1 trim0 cal settle_cf hyst_en thr1 thr0 noise adapt track_a track_b share_a_one share_a_zero share_b_one share_b_zero copy_one clear_levels
Nrx vdd 0   env data bb_out trim4 trim3 trim2 trim1 trim0 cal settle_cf hyst_en thr1 thr0 noise
+   adapt track_a track_b share_a_one share_a_zero share_b_one share_b_zero copy_one clear_levels
+   receiver
