* trim : offset at the comparator input before and after the trim search
* ==============================================================================
* trim.sp : offset before and after the search, one mismatch sample
* ==============================================================================
.param clock_pulses = 0
.param clock_shift  = 0
.param adapt        = 0
.include cells/rx_analog.spice
.include benches/host.inc

* ------------------------------------------------------------------ timing
* The trip is found on a carrier whose amplitude ramps up and back down, with
* hysteresis off and the 44 mV tap, so the trip lies above the baseline for
* any offset in the trim range. The mean of the rising and falling trips
* cancels the comparator delay.
.param samples        = 19
.param bias_clocks    = 25
.param settle_clocks  = 200
.param release_clocks = 20
.param cc_clocks      = 2
.param t_b0      = 30u
.param t_bramp   = 50u
.param t_sel     = {t_b0 + 2*t_bramp + 10u}
.param t_start   = {t_sel + 20u}
.param t_search  = {(4 + bias_clocks + settle_clocks + 5*(samples + 2) + release_clocks + cc_clocks)*10u}
.param t_a0      = {t_start + t_search + 50u}
.param t_aramp   = 40u
.param t_stop    = {t_a0 + 2*t_aramp + 10u}
Vp_b0     p_b0     0 {t_b0}
Vp_bramp  p_bramp  0 {t_bramp}
Vp_start  p_start  0 {t_start}
Vp_a0     p_a0     0 {t_a0}
Vp_aramp  p_aramp  0 {t_aramp}
Rp_b0     p_b0     0 1meg
Rp_bramp  p_bramp  0 1meg
Rp_start  p_start  0 1meg
Rp_a0     p_a0     0 1meg
Rp_aramp  p_aramp  0 1meg
.tran 500n {t_stop}

* A tighter reltol keeps the nodes held by pseudo-resistors from drifting
* through accumulated solver error during the carrier ramps.
.option reltol=1e-4

* ------------------------------------------------------------------ stimulus
Vrst  rst_src   0 pwl(0 0 {t_sel+10u} 0 {t_sel+10.02u} {vdd})
Vst   start_src 0 pwl(0 0 {t_start} 0 {t_start+20n} {vdd} {t_start+40u} {vdd} {t_start+40.02u} 0)
Vthr1 thr1_src  0 {vdd}
Vthr0 thr0_src  0 {vdd}
Vhys  hyst_src  0 0

* carrier amplitude in volts: 0 to 30 mV and back, later 10 to 24 mV and back
Vamp amp 0 pwl(0 0 {t_b0} 0 {t_b0+t_bramp} 30m {t_b0+2*t_bramp} 0
+ {t_b0+2*t_bramp+20n} 0 {t_a0} 0 {t_a0+20n} 10m {t_a0+t_aramp} 24m
+ {t_a0+2*t_aramp} 10m {t_a0+2*t_aramp+20n} 0)
Vcar car 0 sin(0 1 13.56meg)
Brf  rf_src 0 v = v(amp)*v(car)
Rrf  rf_src rf_in 1k

* ------------------------------------------------------------------ code 16 fixture
* Kit muxes hold code 16 in the receive state (cal and every settle pin low)
* until t_sel, then hand the pins to trim_sar. The logic is in reset
* meanwhile, so the hand-over starts the settle state, and the offset after
* trim is taken after the Cf release that ends the sequence.
Vsel  sel_src 0 pwl(0 {vdd} {t_sel} {vdd} {t_sel+20n} 0)
Rsel  sel_src sel 1k
Xm_trim4 sar_trim4       vddd sel 0 0 vddd vddd trim4       sky130_fd_sc_hd__mux2_1
Xm_trim3 sar_trim3       0    sel 0 0 vddd vddd trim3       sky130_fd_sc_hd__mux2_1
Xm_trim2 sar_trim2       0    sel 0 0 vddd vddd trim2       sky130_fd_sc_hd__mux2_1
Xm_trim1 sar_trim1       0    sel 0 0 vddd vddd trim1       sky130_fd_sc_hd__mux2_1
Xm_trim0 sar_trim0       0    sel 0 0 vddd vddd trim0       sky130_fd_sc_hd__mux2_1
Xm_cal   sar_cal         0    sel 0 0 vddd vddd cal         sky130_fd_sc_hd__mux2_1
Xm_sb    sar_settle_bias 0    sel 0 0 vddd vddd settle_bias sky130_fd_sc_hd__mux2_1
Xm_scf   sar_settle_cf   0    sel 0 0 vddd vddd settle_cf   sky130_fd_sc_hd__mux2_1
Xm_scc   sar_settle_cc   0    sel 0 0 vddd vddd settle_cc   sky130_fd_sc_hd__mux2_1

* ------------------------------------------------------------------ device under test
Vdd   vdd  0 {vdd}
Vddd  vddd 0 {vdd}
Ibias ibias 0 100n
Xrx vdd 0 rf_in ibias thr1 thr0 hyst_en cal trim4 trim3 trim2 trim1 trim0
+   settle_bias settle_cf settle_cc data adapt sar_track_a sar_track_b sar_share_a_one sar_share_a_zero
+   sar_share_b_one sar_share_b_zero sar_copy_one sar_clear_levels rx_analog

.include benches/offset.inc
.end
