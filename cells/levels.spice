* ==============================================================================
* levels.spice : level samplers and reference of the adaptive threshold
* ==============================================================================
.subckt levels vdd vss bb_out vref vthr vfloor vfloor2 adapt cal track_a track_b
+ share_a_one share_a_zero share_b_one share_b_zero copy_one clear_levels vcmp

* ------------------------------------------------------------------------------
* Control complements
* ------------------------------------------------------------------------------
* Gates at L=0.15 leak about 0.1 uA in all at ff_hot (2 nA at tt). L=0.5
* cut that to 2 nA but left V1 up to 17 mV short after the first-one copy.
Xita_p  track_a_b      track_a      vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xita_n  track_a_b      track_a      vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xitb_p  track_b_b      track_b      vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xitb_n  track_b_b      track_b      vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xiao_p  share_a_one_b  share_a_one  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xiao_n  share_a_one_b  share_a_one  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xiaz_p  share_a_zero_b share_a_zero vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xiaz_n  share_a_zero_b share_a_zero vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xibo_p  share_b_one_b  share_b_one  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xibo_n  share_b_one_b  share_b_one  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xibz_p  share_b_zero_b share_b_zero vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xibz_n  share_b_zero_b share_b_zero vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xico_p  copy_one_b     copy_one     vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xico_n  copy_one_b     copy_one     vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xicl_p  clear_b        clear_levels vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xicl_n  clear_b        clear_levels vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Sample capacitors, 0.2 pF each
* ------------------------------------------------------------------------------
Xcsa    cs_a  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xcsb    cs_b  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ------------------------------------------------------------------------------
* Track switches
* ------------------------------------------------------------------------------
* Every transmission gate here is an nfet of 0.42 um against a pfet of 1.4 um
* at L=0.15, the pair whose channel and overlap charge cancel at the vref
* common mode. Wells stay on the rails because a held node and its partner
* differ by up to the full swing, which would forward-bias a well tied to
* the partner. Reverse-biased by 0.7 V or more, the junctions leak femtoamperes.
Xtan    bb_out track_a   cs_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtap    bb_out track_a_b cs_a vdd sky130_fd_pr__pfet_01v8 w=1.4  l=0.15 ad=0.406  as=0.406  pd=3.38 ps=3.38
Xtbn    bb_out track_b   cs_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtbp    bb_out track_b_b cs_b vdd sky130_fd_pr__pfet_01v8 w=1.4  l=0.15 ad=0.406  as=0.406  pd=3.38 ps=3.38

* ------------------------------------------------------------------------------
* Level capacitors, 8 units on V1 and 24 on V0
* ------------------------------------------------------------------------------
* Units equal to the sample capacitors keep the averaging ratio a ratio of
* like devices. The divider couples V1 into V0 by Cser / (C0 + Cser), about
* 4 % with 24 units, so the step that the first one writes into V1 moves V0
* by little. The zeros, which set V0, then average over about 25 bits.
Xc1u1   v1    vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xc1u2   v1    vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xc1u3   v1    vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xc1u4   v1    vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xc1u5   v1    vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xc1u6   v1    vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xc1u7   v1    vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xc1u8   v1    vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xc0u1   v0    vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xc0u2   v0    vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xc0u3   v0    vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xc0u4   v0    vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xc0u5   v0    vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xc0u6   v0    vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xc0u7   v0    vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xc0u8   v0    vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xc0u9   v0    vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xc0u10  v0    vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xc0u11  v0    vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xc0u12  v0    vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xc0u13  v0    vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xc0u14  v0    vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xc0u15  v0    vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xc0u16  v0    vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xc0u17  v0    vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xc0u18  v0    vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xc0u19  v0    vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xc0u20  v0    vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xc0u21  v0    vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xc0u22  v0    vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xc0u23  v0    vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xc0u24  v0    vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ------------------------------------------------------------------------------
* Share switches
* ------------------------------------------------------------------------------
Xsaon   cs_a share_a_one    v1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsaop   cs_a share_a_one_b  v1 vdd sky130_fd_pr__pfet_01v8 w=1.4  l=0.15 ad=0.406  as=0.406  pd=3.38 ps=3.38
Xsazn   cs_a share_a_zero   v0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsazp   cs_a share_a_zero_b v0 vdd sky130_fd_pr__pfet_01v8 w=1.4  l=0.15 ad=0.406  as=0.406  pd=3.38 ps=3.38
Xsbon   cs_b share_b_one    v1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsbop   cs_b share_b_one_b  v1 vdd sky130_fd_pr__pfet_01v8 w=1.4  l=0.15 ad=0.406  as=0.406  pd=3.38 ps=3.38
Xsbzn   cs_b share_b_zero   v0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsbzp   cs_b share_b_zero_b v0 vdd sky130_fd_pr__pfet_01v8 w=1.4  l=0.15 ad=0.406  as=0.406  pd=3.38 ps=3.38

* first one after a clear, written whole
Xcpn    bb_out copy_one   v1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcpp    bb_out copy_one_b v1 vdd sky130_fd_pr__pfet_01v8 w=1.4  l=0.15 ad=0.406  as=0.406  pd=3.38 ps=3.38

* ------------------------------------------------------------------------------
* Reference divider, R = V0 + k (V1 - V0)
* ------------------------------------------------------------------------------
* Ca carries a trim of 33 fF over Cb, which stands for the comparator
* gate and the junctions on R and brings k to 0.5.
Xcau1   v1    r   sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xcau2   v1    r   sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xcat    v1    r   sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
Xcbu1   v0    r   sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xcbu2   v0    r   sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ------------------------------------------------------------------------------
* Clear switches
* ------------------------------------------------------------------------------
Xcl1n   vfloor2 clear_levels v1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcl1p   vfloor2 clear_b      v1 vdd sky130_fd_pr__pfet_01v8 w=1.4  l=0.15 ad=0.406  as=0.406  pd=3.38 ps=3.38
Xcl0n   vref    clear_levels v0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcl0p   vref    clear_b      v0 vdd sky130_fd_pr__pfet_01v8 w=1.4  l=0.15 ad=0.406  as=0.406  pd=3.38 ps=3.38
Xclrn   vfloor  clear_levels r  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xclrp   vfloor  clear_b      r  vdd sky130_fd_pr__pfet_01v8 w=1.4  l=0.15 ad=0.406  as=0.406  pd=3.38 ps=3.38

* ------------------------------------------------------------------------------
* Output mux decode
* ------------------------------------------------------------------------------
* sel_thr = not adapt, sel_bb = adapt and cal, sel_r = adapt and not cal
Xiad_p  adapt_b  adapt  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xiad_n  adapt_b  adapt  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xica_p  cal_b    cal    vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xica_n  cal_b    cal    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

Xnb_p1  sel_bb_b adapt  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnb_p2  sel_bb_b cal    vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnb_n1  sel_bb_b adapt  nb_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnb_n2  nb_m     cal    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xib_p   sel_bb   sel_bb_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xib_n   sel_bb   sel_bb_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

Xnr_p1  sel_r_b  adapt  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnr_p2  sel_r_b  cal_b  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnr_n1  sel_r_b  adapt  nr_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnr_n2  nr_m     cal_b  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xir_p   sel_r    sel_r_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xir_n   sel_r    sel_r_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Output mux
* ------------------------------------------------------------------------------
* The comparator input draws no current, so the pin-set path adds no drop
* and needs no more than the standard gate.
Xmtn    vthr   adapt_b  vcmp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmtp    vthr   adapt    vcmp vdd sky130_fd_pr__pfet_01v8 w=1.4  l=0.15 ad=0.406  as=0.406  pd=3.38 ps=3.38
Xmbn    bb_out sel_bb   vcmp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmbp    bb_out sel_bb_b vcmp vdd sky130_fd_pr__pfet_01v8 w=1.4  l=0.15 ad=0.406  as=0.406  pd=3.38 ps=3.38
Xmrn    r      sel_r    vcmp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmrp    r      sel_r_b  vcmp vdd sky130_fd_pr__pfet_01v8 w=1.4  l=0.15 ad=0.406  as=0.406  pd=3.38 ps=3.38

* wire estimates
Cw_v1    v1    vss 3f
Cw_v0    v0    vss 3f
Cw_r     r     vss 2f
Cw_vcmp  vcmp  vss 3f
.ends levels
