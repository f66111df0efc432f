* ==============================================================================
* bias.spice : reference mirrors, vref foot, vthr ladder, vgb
* ==============================================================================
.subckt bias vdd vss ibias thr1 thr0 cal settle_bias settle_cf vref vthr vgb ib_det ib_ota ib_cmp ib_dac
+ bsw bsw_b cfsw cfsw_b tap2 tap3

* ------------------------------------------------------------------------------
* PMOS reference and mirror outputs
* ------------------------------------------------------------------------------
* Legs are W=2 L=4 units of 25 nA. Current does not scale with W across the
* kit's W bins, nor within the bin at W=1 to 2, so ib_dac takes two legs
* of L=5.3 (18 nA each, set in simulation) in the same L bin.
Xpref1  ibias  ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=4 ad=0.58  as=0.58  pd=4.58  ps=4.58
Xpref2  ibias  ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=4 ad=0.58  as=0.58  pd=4.58  ps=4.58
Xpref3  ibias  ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=4 ad=0.58  as=0.58  pd=4.58  ps=4.58
Xpref4  ibias  ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=4 ad=0.58  as=0.58  pd=4.58  ps=4.58
Xpldr1  tap3   ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=4 ad=0.58  as=0.58  pd=4.58  ps=4.58
Xpldr2  tap3   ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=4 ad=0.58  as=0.58  pd=4.58  ps=4.58
Xpldr3  tap3   ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=4 ad=0.58  as=0.58  pd=4.58  ps=4.58
Xpldr4  tap3   ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=4 ad=0.58  as=0.58  pd=4.58  ps=4.58
Xpota1  ib_ota ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=4 ad=0.58  as=0.58  pd=4.58  ps=4.58
Xpota2  ib_ota ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=4 ad=0.58  as=0.58  pd=4.58  ps=4.58
Xpcmp1  ib_cmp ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=4 ad=0.58  as=0.58  pd=4.58  ps=4.58
Xpcmp2  ib_cmp ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=4 ad=0.58  as=0.58  pd=4.58  ps=4.58
Xpdac1  ib_dac ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=5.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpdac2  ib_dac ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=5.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* vthr ladder, taps at 13.5, 22 and 44 mV
* ------------------------------------------------------------------------------
* l=109.6 gives 110 kOhm at tt, head resistance included. Tap 1 sits at
* 14.4 mV, the middle of the eye of the 15 mV range with the comparator's
* trim residual at tt, and tap 2 stays at 22 mV. Taps 2 and 3 are also the floor of the adaptive mode and twice it
* (ports tap2 and tap3), since the idle zeros need 6 sigma of 2.8 mV at
* ff_hot, where the taps fall to 20 and 40 mV, with the OTA's offset on top.
Xr1     tap1  vref  vss sky130_fd_pr__res_high_po w=0.35 l=143.5
Xr2     tap2  tap1  vss sky130_fd_pr__res_high_po w=0.35 l=75.7
Xr3a    tap3m tap2  vss sky130_fd_pr__res_high_po w=0.35 l=109.6
Xr3b    tap3  tap3m vss sky130_fd_pr__res_high_po w=0.35 l=109.6

* ------------------------------------------------------------------------------
* vref foot
* ------------------------------------------------------------------------------
* Each leg is three W=0.5 L=16 devices in series (L=48 in effect), which
* puts vref near 0.75 V. A single W=0.42 L=20 device fails the BSIM4
* parameter check at ss, so the long channel is built from a stack. Two
* legs carry the 100 nA of the ladder.
Xfa1    vref  vref fa1  vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xfa2    fa1   vref fa2  vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xfa3    fa2   vref vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xfb1    vref  vref fb1  vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xfb2    fb1   vref fb2  vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xfb3    fb2   vref vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58

* vref decoupling, 11.6 pF (10.3 pF at cap low)
Xcref1  vref vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38
Xcref2  vref vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38
Xcref3  vref vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38
Xcref4  vref vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38

* ib_det sink, one foot leg
Xsd1    ib_det vref sd1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xsd2    sd1    vref sd2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xsd3    sd2    vref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ------------------------------------------------------------------------------
* vgb follower and filter
* ------------------------------------------------------------------------------
* vgb_raw sits one weak-inversion Vgs below vref, so the process shifts of the
* foot and the follower largely cancel.
Xfol    vdd     vref    vgb_raw vss sky130_fd_pr__nfet_01v8 w=4   l=1  ad=1.16  as=1.16  pd=8.58 ps=8.58
Xsg1    vgb_raw vref    sg1     vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xsg2    sg1     vref    sg2     vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xsg3    sg2     vref    vss     vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58

* The follower's own noise would reach the detector gate through R_g, so vgb
* is fed from vgb_raw through a pseudo-resistor (two pfets at Vgs = 0, well on
* the driven side) and held to vref by 20 pF. The pseudo-resistor is 8 GOhm
* at tt, 1.1 TOhm at ss_cold and 75 MOhm at ff_hot, so the filter corner is
* 0.9 Hz, 0.006 Hz and 100 Hz, and at tt the kT/C of the 20 pF falls mostly
* below the band. vgb, the gate and det_out then move with vref, which cancels
* the noise and the steps of vref at the baseband input. Only C_ac spoils the
* tracking, by C_ac / (C_ac + 20 pF). The low corner at ss_cold slows the
* power-up settling of vgb. The 20 pF takes about 10000 um2 of MIM.
Xpv1    vgb     vgb     vgb_raw vgb_raw sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpv2    vgb_raw vgb_raw vgb     vgb_raw sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xcgb1   vgb     vref    sky130_fd_pr__cap_mim_m3_1 w=50 l=50
Xcgb2   vgb     vref    sky130_fd_pr__cap_mim_m3_1 w=50 l=50
Xcgb3   vgb     vref    sky130_fd_pr__cap_mim_m3_1 w=50 l=50
Xcgb4   vgb     vref    sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* vgb settle switch
* Shorts the filter from reset until the bias release. The nfet sits in an
* isolated p-well on vgb_raw, whose junction to its deep n-well lands on the
* driven vgb_raw. The pfet dummy in the filter's n-well stays off for the
* whole ramp and returns the overlap charge of the switch, for a kick of
* under 3 uV on vgb at every corner.
Xsvgb   vgb     bsw     vgb_raw vgb_raw sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdvgb   vgb     bsw_b   vgb     vgb_raw sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* Slow switch drivers
* ------------------------------------------------------------------------------
* Each settle switch gate is a starved inverter, 25 nA each way into
* 0.25 pF, so its edges take about 18 us and the channel charge returns to
* the driven side. The limiters take their gates from a branch of their own
* (nslow, pslow), decoupled by MIM, because limiters on ibias and vref
* kicked the reference at every edge, and the held nodes then froze a
* disturbed vgb_raw and ib_det.
Xslp    nslow   ibias   vdd  vdd sky130_fd_pr__pfet_01v8 w=2   l=4  ad=0.58  as=0.58  pd=4.58 ps=4.58
Xsln    nslow   nslow   vss  vss sky130_fd_pr__nfet_01v8 w=1   l=4  ad=0.29  as=0.29  pd=2.58 ps=2.58
Xslc    nslow   vss     sky130_fd_pr__cap_mim_m3_1 w=16 l=16
Xspn    pslow   nslow   vss  vss sky130_fd_pr__nfet_01v8 w=1   l=4  ad=0.29  as=0.29  pd=2.58 ps=2.58
Xspp    pslow   pslow   vdd  vdd sky130_fd_pr__pfet_01v8 w=2   l=4  ad=0.58  as=0.58  pd=4.58 ps=4.58
Xspc    pslow   vdd     sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* fast complements
Xsbip   settle_bias_b settle_bias vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xsbin   settle_bias_b settle_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xscip   settle_cf_b   settle_cf   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xscin   settle_cf_b   settle_cf   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bsw from settle_bias_b
Xu1    u1     pslow   vdd  vdd sky130_fd_pr__pfet_01v8 w=2    l=4    ad=0.58  as=0.58  pd=4.58 ps=4.58
Xp1    bsw    settle_bias_b u1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xn1    bsw    settle_bias_b d1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xd1    d1     nslow   vss  vss sky130_fd_pr__nfet_01v8 w=1    l=4    ad=0.29  as=0.29  pd=2.58 ps=2.58
Xc1    bsw    vss   sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* bsw_b from settle_bias
Xu2    u2     pslow   vdd  vdd sky130_fd_pr__pfet_01v8 w=2    l=4    ad=0.58  as=0.58  pd=4.58 ps=4.58
Xp2    bsw_b  settle_bias   u2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xn2    bsw_b  settle_bias   d2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xd2    d2     nslow   vss  vss sky130_fd_pr__nfet_01v8 w=1    l=4    ad=0.29  as=0.29  pd=2.58 ps=2.58
Xc2    bsw_b  vss   sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* cfsw from settle_cf_b
Xu3    u3     pslow   vdd  vdd sky130_fd_pr__pfet_01v8 w=2    l=4    ad=0.58  as=0.58  pd=4.58 ps=4.58
Xp3    cfsw   settle_cf_b   u3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xn3    cfsw   settle_cf_b   d3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xd3    d3     nslow   vss  vss sky130_fd_pr__nfet_01v8 w=1    l=4    ad=0.29  as=0.29  pd=2.58 ps=2.58
Xc3    cfsw   vss   sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* cfsw_b from settle_cf
Xu4    u4     pslow   vdd  vdd sky130_fd_pr__pfet_01v8 w=2    l=4    ad=0.58  as=0.58  pd=4.58 ps=4.58
Xp4    cfsw_b settle_cf     u4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xn4    cfsw_b settle_cf     d4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xd4    d4     nslow   vss  vss sky130_fd_pr__nfet_01v8 w=1    l=4    ad=0.29  as=0.29  pd=2.58 ps=2.58
Xc4    cfsw_b vss   sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* ------------------------------------------------------------------------------
* Threshold decode
* ------------------------------------------------------------------------------
* complements
Xi1p    thr1b thr1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xi1n    thr1b thr1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xi0p    thr0b thr0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xi0n    thr0b thr0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* sel1 = nor(cal, thr1, thr0b)
Xa1p1   a1m   cal   vdd  vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.365 as=0.365 pd=3.1 ps=3.1
Xa1p2   a1n   thr1  a1m  vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.365 as=0.365 pd=3.1 ps=3.1
Xa1p3   sel1  thr0b a1n  vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.365 as=0.365 pd=3.1 ps=3.1
Xa1n1   sel1  cal   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xa1n2   sel1  thr1  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xa1n3   sel1  thr0b vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* sel2 = nor(cal, thr1b, thr0)
Xa2p1   a2m   cal   vdd  vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.365 as=0.365 pd=3.1 ps=3.1
Xa2p2   a2n   thr1b a2m  vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.365 as=0.365 pd=3.1 ps=3.1
Xa2p3   sel2  thr0  a2n  vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.365 as=0.365 pd=3.1 ps=3.1
Xa2n1   sel2  cal   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xa2n2   sel2  thr1b vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xa2n3   sel2  thr0  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* sel3 = nor(cal, thr1b, thr0b)
Xa3p1   a3m   cal   vdd  vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.365 as=0.365 pd=3.1 ps=3.1
Xa3p2   a3n   thr1b a3m  vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.365 as=0.365 pd=3.1 ps=3.1
Xa3p3   sel3  thr0b a3n  vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.365 as=0.365 pd=3.1 ps=3.1
Xa3n1   sel3  cal   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xa3n2   sel3  thr1b vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xa3n3   sel3  thr0b vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* sel0 = nor(sel1, sel2, sel3), so cal lands here
Xa0p1   a0m   sel1  vdd  vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.365 as=0.365 pd=3.1 ps=3.1
Xa0p2   a0n   sel2  a0m  vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.365 as=0.365 pd=3.1 ps=3.1
Xa0p3   sel0  sel3  a0n  vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.365 as=0.365 pd=3.1 ps=3.1
Xa0n1   sel0  sel1  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xa0n2   sel0  sel2  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xa0n3   sel0  sel3  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Tap switches
* ------------------------------------------------------------------------------
* L=0.5 for low leakage between taps
Xt0     vthr  sel0 vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xt1     vthr  sel1 tap1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xt2     vthr  sel2 tap2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xt3     vthr  sel3 tap3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vthr hold, 1 pF against comparator kickback
* Returned to vref, not vss. A tap change then only moves charge between the
* plates of this cap, where a cap to vss dumped 22 mV x 1 pF into vref at each
* cal edge.
Xcthr   vthr vref sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* wire estimates
Cw_tap1  tap1  vss 2f
Cw_tap2  tap2  vss 2f
Cw_tap3  tap3  vss 2f
Cw_gate  ibias vss 5f
Cw_vgb   vgb_raw vss 2f
.ends bias
