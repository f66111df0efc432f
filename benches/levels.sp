* levels : level samplers and adaptive reference, block testbench
* ==============================================================================
* levels.sp : level samplers, reference divider and output mux
* ==============================================================================
.include cells/levels.spice

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
Vdd     vdd    0 {vdd}
Vdd_lv  vdd_lv 0 {vdd}
Vddd    vddd   0 {vdd}
Iref    ibias  0 100n

* thr = 2 for the pin-set path, bias cal and settle held low
Vthr1   thr1   0 {vdd}
Vlow    low    0 0
Xbias   vdd 0 ibias thr1 low low low low vref vthr vgb ib_det ib_ota ib_cmp ib_dac
+       bsw bsw_b cfsw cfsw_b vfloor vfloor2 bias

* receiving diodes of the mirror outputs
Xdetd   ib_det ib_det vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xotad   ib_ota ib_ota 0   0   sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcmpd   ib_cmp ib_cmp 0   0   sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdacd   ib_dac ib_dac 0   0   sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
Xlv     vdd_lv 0 bb_out vref vthr vfloor vfloor2 adapt cal track_a track_b
+       share_a_one share_a_zero share_b_one share_b_zero copy_one clear_levels vcmp levels

* comparator input pair device as the load on vcmp, its tail sunk
Xload   vdd vcmp tail 0 sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
Itail   tail 0 150n

* wire estimates
Cw_bb   bb_out 0 5f
Cw_vthr vthr   0 10f
Cw_vref vref   0 10f

* ------------------------------------------------------------------------------
* bb_out source
* ------------------------------------------------------------------------------
* The OTA output is modelled as a 0.5 us pole and 3 kOhm, and its edges
* come 0.5 us after the bit boundaries, well inside the latency of the
* chain. The copy switch opens at a boundary, so an edge of bb_out placed
* exactly there would race it. The pole settles within the half bit, so
* every sample sees the full level, and the ideal reference is then
* vref + swing / 2.
Vpat          pat    0 pwl(0 0 110.5u 0 110.52u 0.45 120.5u 0.45 120.52u 0 130.5u 0
+ 130.52u 0.45 150.5u 0.45 150.52u 0 170.5u 0 170.52u 0.45 190.5u 0.45 190.52u 0 340.5u 0
+ 340.52u 0.045 350.5u 0.045 350.52u 0 360.5u 0 360.52u 0.045 380.5u 0.045 380.52u 0 400.5u 0
+ 400.52u 0.045 420.5u 0.045 420.52u 0)
Rpole   pat    pole 50k
Cpole   pole   0    10p
Bota    ota    0    v = v(vref) + v(pole)
Rota    ota    bb_out 3k

* ------------------------------------------------------------------------------
* Controls
* ------------------------------------------------------------------------------
* Bits are 10 us from 70 us. Clock rises at bit centres. Slots 0 to 3 idle,
* 4 to 11 the pattern 1011 0011 at a 450 mV swing, 12 to 20 zeros, 21 to
* 26 a re-zero, 27 to 34 the pattern at 45 mV, 35 to 43 zeros. Pin-set
* mode to 30 us, then adapt with cal to 50 us.
* The re-zero first closes copy_one for half a bit, so V1 returns to the
* zero level by the OTA output and not by the ladder, whose charge would kick
* vref by tens of millivolts. clear_levels then holds for 55 us, because
* the 70 fC that V1 and R still draw from the ladder dip vref by about
* 4 mV, and vref takes about 50 us to settle within 0.1 mV.
Vadapt        adapt_src 0 pwl(0 0 30u 0 30.02u {vdd})
Vcal          cal_src   0 pwl(0 0 30u 0 30.02u {vdd} 50u {vdd} 50.02u 0)
Vtrack_a      track_a_src 0 pwl(0 0 70u 0 70.02u {vdd} 75u {vdd} 75.02u 0 90u 0 90.02u {vdd}
+ 95u {vdd} 95.02u 0 110u 0 110.02u {vdd} 115u {vdd} 115.02u 0 130u 0 130.02u {vdd} 135u {vdd}
+ 135.02u 0 150u 0 150.02u {vdd} 155u {vdd} 155.02u 0 170u 0 170.02u {vdd} 175u {vdd} 175.02u 0
+ 190u 0 190.02u {vdd} 195u {vdd} 195.02u 0 210u 0 210.02u {vdd} 215u {vdd} 215.02u 0 230u 0
+ 230.02u {vdd} 235u {vdd} 235.02u 0 250u 0 250.02u {vdd} 255u {vdd} 255.02u 0 270u 0
+ 270.02u {vdd} 275u {vdd} 275.02u 0 350u 0 350.02u {vdd} 355u {vdd} 355.02u 0 370u 0
+ 370.02u {vdd} 375u {vdd} 375.02u 0 390u 0 390.02u {vdd} 395u {vdd} 395.02u 0 410u 0
+ 410.02u {vdd} 415u {vdd} 415.02u 0 430u 0 430.02u {vdd} 435u {vdd} 435.02u 0 450u 0
+ 450.02u {vdd} 455u {vdd} 455.02u 0 470u 0 470.02u {vdd} 475u {vdd} 475.02u 0 490u 0
+ 490.02u {vdd} 495u {vdd} 495.02u 0)
Vtrack_b      track_b_src 0 pwl(0 0 80u 0 80.02u {vdd} 85u {vdd} 85.02u 0 100u 0 100.02u {vdd}
+ 105u {vdd} 105.02u 0 120u 0 120.02u {vdd} 125u {vdd} 125.02u 0 140u 0 140.02u {vdd} 145u {vdd}
+ 145.02u 0 160u 0 160.02u {vdd} 165u {vdd} 165.02u 0 180u 0 180.02u {vdd} 185u {vdd} 185.02u 0
+ 200u 0 200.02u {vdd} 205u {vdd} 205.02u 0 220u 0 220.02u {vdd} 225u {vdd} 225.02u 0 240u 0
+ 240.02u {vdd} 245u {vdd} 245.02u 0 260u 0 260.02u {vdd} 265u {vdd} 265.02u 0 340u 0
+ 340.02u {vdd} 345u {vdd} 345.02u 0 360u 0 360.02u {vdd} 365u {vdd} 365.02u 0 380u 0
+ 380.02u {vdd} 385u {vdd} 385.02u 0 400u 0 400.02u {vdd} 405u {vdd} 405.02u 0 420u 0
+ 420.02u {vdd} 425u {vdd} 425.02u 0 440u 0 440.02u {vdd} 445u {vdd} 445.02u 0 460u 0
+ 460.02u {vdd} 465u {vdd} 465.02u 0 480u 0 480.02u {vdd} 485u {vdd} 485.02u 0 500u 0
+ 500.02u {vdd} 505u {vdd} 505.02u 0)
Vshare_a_one  share_a_one_src 0 pwl(0 0 140u 0 140.02u {vdd} 145u {vdd} 145.02u 0 180u 0
+ 180.02u {vdd} 185u {vdd} 185.02u 0 380u 0 380.02u {vdd} 385u {vdd} 385.02u 0 420u 0
+ 420.02u {vdd} 425u {vdd} 425.02u 0)
Vshare_a_zero share_a_zero_src 0 pwl(0 0 80u 0 80.02u {vdd} 85u {vdd} 85.02u 0 100u 0
+ 100.02u {vdd} 105u {vdd} 105.02u 0 160u 0 160.02u {vdd} 165u {vdd} 165.02u 0 200u 0
+ 200.02u {vdd} 205u {vdd} 205.02u 0 220u 0 220.02u {vdd} 225u {vdd} 225.02u 0 240u 0
+ 240.02u {vdd} 245u {vdd} 245.02u 0 260u 0 260.02u {vdd} 265u {vdd} 265.02u 0 360u 0
+ 360.02u {vdd} 365u {vdd} 365.02u 0 400u 0 400.02u {vdd} 405u {vdd} 405.02u 0 440u 0
+ 440.02u {vdd} 445u {vdd} 445.02u 0 460u 0 460.02u {vdd} 465u {vdd} 465.02u 0 480u 0
+ 480.02u {vdd} 485u {vdd} 485.02u 0 500u 0 500.02u {vdd} 505u {vdd} 505.02u 0)
Vshare_b_one  share_b_one_src 0 pwl(0 0 150u 0 150.02u {vdd} 155u {vdd} 155.02u 0 190u 0
+ 190.02u {vdd} 195u {vdd} 195.02u 0 370u 0 370.02u {vdd} 375u {vdd} 375.02u 0 410u 0
+ 410.02u {vdd} 415u {vdd} 415.02u 0)
Vshare_b_zero share_b_zero_src 0 pwl(0 0 90u 0 90.02u {vdd} 95u {vdd} 95.02u 0 110u 0
+ 110.02u {vdd} 115u {vdd} 115.02u 0 130u 0 130.02u {vdd} 135u {vdd} 135.02u 0 170u 0
+ 170.02u {vdd} 175u {vdd} 175.02u 0 210u 0 210.02u {vdd} 215u {vdd} 215.02u 0 230u 0
+ 230.02u {vdd} 235u {vdd} 235.02u 0 250u 0 250.02u {vdd} 255u {vdd} 255.02u 0 270u 0
+ 270.02u {vdd} 275u {vdd} 275.02u 0 390u 0 390.02u {vdd} 395u {vdd} 395.02u 0 430u 0
+ 430.02u {vdd} 435u {vdd} 435.02u 0 450u 0 450.02u {vdd} 455u {vdd} 455.02u 0 470u 0
+ 470.02u {vdd} 475u {vdd} 475.02u 0 490u 0 490.02u {vdd} 495u {vdd} 495.02u 0 510u 0
+ 510.02u {vdd} 515u {vdd} 515.02u 0)
Vcopy_one     copy_one_src 0 pwl(0 0 115u 0 115.02u {vdd} 120u {vdd} 120.02u 0 280u 0
+ 280.02u {vdd} 284.5u {vdd} 284.52u 0 345u 0 345.02u {vdd} 350u {vdd} 350.02u 0)
Vclear_levels clear_levels_src 0 pwl(0 {vdd} 70u {vdd} 70.02u 0 285u 0 285.02u {vdd} 340u {vdd}
+ 340.02u 0)

Rs_adapt  adapt_src        adapt_in        1k
Rs_cal    cal_src          cal_in          1k
Rs_ta     track_a_src      track_a_in      1k
Rs_tb     track_b_src      track_b_in      1k
Rs_sao    share_a_one_src  share_a_one_in  1k
Rs_saz    share_a_zero_src share_a_zero_in 1k
Rs_sbo    share_b_one_src  share_b_one_in  1k
Rs_sbz    share_b_zero_src share_b_zero_in 1k
Rs_cp     copy_one_src     copy_one_in     1k
Rs_cl     clear_levels_src clear_levels_in 1k

Xb_adapt  adapt_in        0 0 vddd vddd adapt        sky130_fd_sc_hd__buf_2
Xb_cal    cal_in          0 0 vddd vddd cal          sky130_fd_sc_hd__buf_2
Xb_ta     track_a_in      0 0 vddd vddd track_a      sky130_fd_sc_hd__buf_2
Xb_tb     track_b_in      0 0 vddd vddd track_b      sky130_fd_sc_hd__buf_2
Xb_sao    share_a_one_in  0 0 vddd vddd share_a_one  sky130_fd_sc_hd__buf_2
Xb_saz    share_a_zero_in 0 0 vddd vddd share_a_zero sky130_fd_sc_hd__buf_2
Xb_sbo    share_b_one_in  0 0 vddd vddd share_b_one  sky130_fd_sc_hd__buf_2
Xb_sbz    share_b_zero_in 0 0 vddd vddd share_b_zero sky130_fd_sc_hd__buf_2
Xb_cp     copy_one_in     0 0 vddd vddd copy_one     sky130_fd_sc_hd__buf_2
Xb_cl     clear_levels_in 0 0 vddd vddd clear_levels sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
.control
set num_threads=1
save v(bb_out) v(vref) v(vthr) v(vfloor) v(vfloor2) v(vcmp) v(xlv.v1) v(xlv.v0) v(xlv.r)
+    i(Vdd_lv)
tran 20n 510u 0 100n
let d_thr = v(vcmp) - v(vthr)
let d_bb  = v(vcmp) - v(bb_out)
let d_r   = v(vcmp) - v(xlv.r)
let d_v1  = v(xlv.v1) - v(vfloor2)

* taps
meas tran m_vref  AVG v(vref)    FROM=60u TO=70u
meas tran m_fl    AVG v(vfloor)  FROM=60u TO=70u
meas tran m_fl2   AVG v(vfloor2) FROM=60u TO=70u
meas tran m_thr   AVG v(vthr)    FROM=20u TO=29u
let vfloor_mv  = (m_fl - m_vref)*1e3
let vfloor2_mv = (m_fl2 - m_vref)*1e3
let floor_ratio = vfloor2_mv/vfloor_mv
let tap2_mv    = (m_thr - m_vref)*1e3

* output mux
meas tran m_mux_thr AVG d_thr FROM=20u TO=29u
meas tran m_mux_bb  AVG d_bb FROM=40u TO=49u
meas tran m_mux_r   AVG d_r FROM=60u TO=500u
let mux_thr_mv = m_mux_thr*1e3
let mux_cal_mv = m_mux_bb*1e3
let mux_ref_mv = m_mux_r*1e3

* pedestals, clear release and three idle zero shares (12 edges)
meas tran r_rel   FIND v(xlv.r)  AT=74u
meas tran fl_rel  FIND v(vfloor) AT=74u
meas tran r_idle  FIND v(xlv.r)  AT=105.5u
let ped_clear_mv = (r_rel - fl_rel)*1e3
let ped_edge_mv  = (r_idle - r_rel)*1e3/12

* 450 mV frame: first-one copy, divider weight, reference, droop
meas tran v1_pre  FIND v(xlv.v1) AT=114.9u
meas tran r_pre   FIND v(xlv.r)  AT=114.9u
meas tran v1_cp   FIND v(xlv.v1) AT=121u
meas tran r_cp    FIND v(xlv.r)  AT=121u
meas tran vr_cp   FIND v(vref)   AT=121u
meas tran r_500   FIND v(xlv.r)  AT=195.5u
meas tran vr_500  FIND v(vref)   AT=195.5u
meas tran v1_500a FIND v(xlv.v1) AT=195.5u
meas tran v1_500b FIND v(xlv.v1) AT=275.5u
let copy_error_500_mv = (v1_cp - vr_cp - 0.45)*1e3
let divider_k         = (r_cp - r_pre)/(v1_cp - v1_pre)
let ref_error_500_mv  = (r_500 - vr_500 - 0.225)*1e3
let v1_droop_mv       = (v1_500a - v1_500b)*1e3

* re-zero from 280 us, V1 dumped to the zero level, then tied to vfloor2
meas tran t_back  WHEN d_v1=-1e-4 RISE=1 FROM=285u
meas tran v1_res  FIND d_v1 AT=342u
let v1_return_us   = t_back*1e6 - 280
let v1_residual_mv = v1_res*1e3

* 45 mV frame
meas tran v1_cp20 FIND v(xlv.v1) AT=351u
meas tran vr_cp20 FIND v(vref)   AT=351u
meas tran r_20    FIND v(xlv.r)  AT=425.5u
meas tran vr_20   FIND v(vref)   AT=425.5u
meas tran v1_20a  FIND v(xlv.v1) AT=425.5u
meas tran v1_20b  FIND v(xlv.v1) AT=505.5u
let copy_error_20_mv = (v1_cp20 - vr_cp20 - 0.045)*1e3
let ref_error_20_mv  = (r_20 - vr_20 - 0.0225)*1e3
let v1_droop_20_mv   = (v1_20a - v1_20b)*1e3

* leaf supply
meas tran m_idd AVG i(Vdd_lv) FROM=70u TO=500u
let idd_leaf_na = -m_idd*1e9

echo "vfloor_mv = $&vfloor_mv"
echo "vfloor2_mv = $&vfloor2_mv"
echo "floor_ratio = $&floor_ratio"
echo "tap2_mv = $&tap2_mv"
echo "mux_thr_mv = $&mux_thr_mv"
echo "mux_cal_mv = $&mux_cal_mv"
echo "mux_ref_mv = $&mux_ref_mv"
echo "ped_clear_mv = $&ped_clear_mv"
echo "ped_edge_mv = $&ped_edge_mv"
echo "divider_k = $&divider_k"
echo "copy_error_500_mv = $&copy_error_500_mv"
echo "ref_error_500_mv = $&ref_error_500_mv"
echo "v1_droop_mv = $&v1_droop_mv"
echo "v1_return_us = $&v1_return_us"
echo "v1_residual_mv = $&v1_residual_mv"
echo "copy_error_20_mv = $&copy_error_20_mv"
echo "ref_error_20_mv = $&ref_error_20_mv"
echo "v1_droop_20_mv = $&v1_droop_20_mv"
let ref_error_20_abs_mv = abs(ref_error_20_mv)
let v1_droop_abs_mv = abs(v1_droop_mv)
echo "ref_error_20_abs_mv = $&ref_error_20_abs_mv"
echo "v1_droop_abs_mv = $&v1_droop_abs_mv"
echo "idd_leaf_na = $&idd_leaf_na"
.endc
.end
