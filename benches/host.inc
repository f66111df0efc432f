* ==============================================================================
* host.inc : host clock, trim_sar by d_cosim and its interface cells
* ==============================================================================

* ------------------------------------------------------------------ host side
* 100 kHz sampling clock, rising edges at bit centres, 20 ns edges. A deck
* sets clock_pulses, the number of clock periods (0 for a clock that runs to
* the end), clock_shift, a delay of the edges from the bit centres, and
* adapt, the mode pin (1 for the adaptive threshold).
Vclk  clk_src 0 pulse(0 {vdd} {5u + clock_shift} 20n 20n 4.98u 10u {clock_pulses})
Vp_shift p_shift 0 {clock_shift}
Rp_shift p_shift 0 1meg
Rclk  clk_src clk 1k
Rrst  rst_src rst_n 1k
Rst   start_src start 1k
Rthr1 thr1_src thr1 1k
Rthr0 thr0_src thr0 1k
Rhys  hyst_src hyst_en 1k
Vadpt adapt_src 0 {adapt*vdd}
Radpt adapt_src adapt 1k

* ------------------------------------------------------------------ trim_sar
* The comparator output loads a kit buffer, whose output is read by the logic.
Xdata data 0 0 vddd vddd data_logic sky130_fd_sc_hd__buf_1
ahost [clk rst_n start data_logic adapt] [d_clk d_rst_n d_start d_cmp d_adapt] host_in
asar  [d_clk d_rst_n d_start d_cmp d_adapt]
+     [d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_cal d_done d_settle_bias d_settle_cf d_settle_cc
+      d_track_a d_track_b d_share_a_one d_share_a_zero d_share_b_one d_share_b_zero d_copy_one
+      d_clear_levels] trim_sar
aout  [d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_cal d_done d_settle_bias d_settle_cf d_settle_cc]
+     [l_trim4 l_trim3 l_trim2 l_trim1 l_trim0 l_cal done l_settle_bias l_settle_cf l_settle_cc] host_out
alvl  [d_track_a d_track_b d_share_a_one d_share_a_zero d_share_b_one d_share_b_zero d_copy_one
+      d_clear_levels]
+     [l_track_a l_track_b l_share_a_one l_share_a_zero l_share_b_one l_share_b_zero l_copy_one
+      l_clear_levels] host_out
.model host_in  adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n)
.model trim_sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_sar.vvp"] delay=1n
.model host_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)

* The logic reaches the analog pins through kit buffers at transistor level.
Xb_trim4 l_trim4 0 0 vddd vddd sar_trim4 sky130_fd_sc_hd__buf_2
Xb_trim3 l_trim3 0 0 vddd vddd sar_trim3 sky130_fd_sc_hd__buf_2
Xb_trim2 l_trim2 0 0 vddd vddd sar_trim2 sky130_fd_sc_hd__buf_2
Xb_trim1 l_trim1 0 0 vddd vddd sar_trim1 sky130_fd_sc_hd__buf_2
Xb_trim0 l_trim0 0 0 vddd vddd sar_trim0 sky130_fd_sc_hd__buf_2
Xb_cal   l_cal   0 0 vddd vddd sar_cal   sky130_fd_sc_hd__buf_2
Xb_sb    l_settle_bias 0 0 vddd vddd sar_settle_bias sky130_fd_sc_hd__buf_2
Xb_scf   l_settle_cf   0 0 vddd vddd sar_settle_cf   sky130_fd_sc_hd__buf_2
Xb_scc   l_settle_cc   0 0 vddd vddd sar_settle_cc   sky130_fd_sc_hd__buf_2

* level sampler switches
Xb_tra   l_track_a      0 0 vddd vddd sar_track_a      sky130_fd_sc_hd__buf_2
Xb_trb   l_track_b      0 0 vddd vddd sar_track_b      sky130_fd_sc_hd__buf_2
Xb_sao   l_share_a_one  0 0 vddd vddd sar_share_a_one  sky130_fd_sc_hd__buf_2
Xb_saz   l_share_a_zero 0 0 vddd vddd sar_share_a_zero sky130_fd_sc_hd__buf_2
Xb_sbo   l_share_b_one  0 0 vddd vddd sar_share_b_one  sky130_fd_sc_hd__buf_2
Xb_sbz   l_share_b_zero 0 0 vddd vddd sar_share_b_zero sky130_fd_sc_hd__buf_2
Xb_cpy   l_copy_one     0 0 vddd vddd sar_copy_one     sky130_fd_sc_hd__buf_2
Xb_clr   l_clear_levels 0 0 vddd vddd sar_clear_levels sky130_fd_sc_hd__buf_2
Cdone done 0 5f
