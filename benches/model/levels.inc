* ==============================================================================
* levels.inc : level samplers, divider weight and floor taps
* ==============================================================================
* The levels leaf in the adaptive mode with its controls driven directly,
* one operation each: clear, a sample shared into V1, the copy of a one and
* a sample shared into V0. bb_out steps 0.3 V above vref before the first
* sample, so the switch pedestals stay small beside every step. model.py
* turns the printed voltages into the averaging ratios and the weight k.

* ------------------------------------------------------------------ supplies and bias
Vdd     vdd    0 {vdd}
Vdd_lv  vdd_lv 0 {vdd}
Iref    ibias  0 100n
Vlow    low    0 0
Xbias   vdd 0 ibias low low low low low vref vthr vgb ib_det ib_ota ib_cmp ib_dac
+       bsw bsw_b cfsw cfsw_b vfloor vfloor2 bias

* receiving diodes of the mirror outputs
Xdetd   ib_det ib_det vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xotad   ib_ota ib_ota 0   0   sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcmpd   ib_cmp ib_cmp 0   0   sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdacd   ib_dac ib_dac 0   0   sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------ levels
Xlv     vdd_lv 0 bb_out vref vthr vfloor vfloor2 adapt cal track_a track_b
+       share_a_one share_a_zero share_b_one share_b_zero copy_one clear_levels vcmp levels

* comparator input pair device on vcmp, as in benches/levels.sp
Xload   vdd vcmp tail 0 sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
Itail   tail 0 150n

* wire estimates
Cw_bb   bb_out 0 5f
Cw_vthr vthr   0 10f
Cw_vref vref   0 10f

* ------------------------------------------------------------------ bb_out
Vpat    pat    0 pwl(0 0 21u 0 21.02u 0.3)
Bota    ota    0 v = v(vref) + v(pat)
Rota    ota    bb_out 3k

* ------------------------------------------------------------------ controls through 1 kOhm
Vadapt  adapt_s    0 {vdd}
Vcal    cal_s      0 0
Vclear  clear_s    0 pwl(0 {vdd} 20u {vdd} 20.02u 0)
Vta     track_a_s  0 pwl(0 0 25u 0 25.02u {vdd} 30u {vdd} 30.02u 0)
Vsao    share_a1_s 0 pwl(0 0 35u 0 35.02u {vdd} 40u {vdd} 40.02u 0)
Vcopy   copy_s     0 pwl(0 0 45u 0 45.02u {vdd} 50u {vdd} 50.02u 0)
Vtb     track_b_s  0 pwl(0 0 55u 0 55.02u {vdd} 60u {vdd} 60.02u 0)
Vsbz    share_b0_s 0 pwl(0 0 65u 0 65.02u {vdd} 70u {vdd} 70.02u 0)

Radapt  adapt_s    adapt        1k
Rcal    cal_s      cal          1k
Rclear  clear_s    clear_levels 1k
Rta     track_a_s  track_a      1k
Rtb     track_b_s  track_b      1k
Rsao    share_a1_s share_a_one  1k
Rsaz    low        share_a_zero 1k
Rsbo    low        share_b_one  1k
Rsbz    share_b0_s share_b_zero 1k
Rcopy   copy_s     copy_one     1k

.tran 20n 75u 0 100n

.control
set num_threads=1
save v(bb_out) v(vref) v(vfloor) v(vfloor2) v(xlv.cs_a) v(xlv.cs_b) v(xlv.v1) v(xlv.v0) v(xlv.r)
run

* floor taps while cleared
meas tran vref_v    avg v(vref)    from=15u to=20u
meas tran vfloor_v  avg v(vfloor)  from=15u to=20u
meas tran vfloor2_v avg v(vfloor2) from=15u to=20u

* cs_a shared into V1
meas tran one_sample_v find v(xlv.cs_a) at=33u
meas tran one_before_v find v(xlv.v1)   at=33u
meas tran one_after_v  find v(xlv.v1)   at=41u

* copy into V1 and the divider tap
meas tran copy_v1_before_v find v(xlv.v1) at=44u
meas tran copy_v1_after_v  find v(xlv.v1) at=51u
meas tran copy_r_before_v  find v(xlv.r)  at=44u
meas tran copy_r_after_v   find v(xlv.r)  at=51u

* cs_b shared into V0
meas tran zero_sample_v find v(xlv.cs_b) at=63u
meas tran zero_before_v find v(xlv.v0)   at=63u
meas tran zero_after_v  find v(xlv.v0)   at=71u
.endc
