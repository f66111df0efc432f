* ==============================================================================
* comparator.spice : continuous-time hysteresis comparator
* ==============================================================================
.subckt comparator vdd vss inp inn out hyst_en cal pre_p pre_n ib

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
Xbd     ib    ib    vss  vss sky130_fd_pr__nfet_01v8 w=2  l=4 ad=0.58 as=0.58 pd=4.58  ps=4.58

* tail, seven copies of the 50 nA diode
Xtail1  tail  ib    vss  vss sky130_fd_pr__nfet_01v8 w=2  l=4 ad=0.58 as=0.58 pd=4.58  ps=4.58
Xtail2  tail  ib    vss  vss sky130_fd_pr__nfet_01v8 w=2  l=4 ad=0.58 as=0.58 pd=4.58  ps=4.58
Xtail3  tail  ib    vss  vss sky130_fd_pr__nfet_01v8 w=2  l=4 ad=0.58 as=0.58 pd=4.58  ps=4.58
Xtail4  tail  ib    vss  vss sky130_fd_pr__nfet_01v8 w=2  l=4 ad=0.58 as=0.58 pd=4.58  ps=4.58
Xtail5  tail  ib    vss  vss sky130_fd_pr__nfet_01v8 w=2  l=4 ad=0.58 as=0.58 pd=4.58  ps=4.58
Xtail6  tail  ib    vss  vss sky130_fd_pr__nfet_01v8 w=2  l=4 ad=0.58 as=0.58 pd=4.58  ps=4.58
Xtail7  tail  ib    vss  vss sky130_fd_pr__nfet_01v8 w=2  l=4 ad=0.58 as=0.58 pd=4.58  ps=4.58

* ------------------------------------------------------------------------------
* Preamp
* ------------------------------------------------------------------------------
* W/L=12 keeps the pair in weak inversion, so gm = I/(n UT) sets the DAC step
Xin     pre_n inp   tail vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xip     pre_p inn   tail vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* diode loads
Xldn    pre_n pre_n vdd  vdd sky130_fd_pr__pfet_01v8 w=4  l=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
Xldp    pre_p pre_p vdd  vdd sky130_fd_pr__pfet_01v8 w=4  l=1 ad=1.16 as=1.16 pd=8.58  ps=8.58

* ------------------------------------------------------------------------------
* Second stage
* ------------------------------------------------------------------------------
* L=2 for gain at s2. At L=1 the output chattered for microseconds near
* the trip with hysteresis off.
Xm8     n8    pre_p vdd  vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xm9     s2    pre_n vdd  vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xm10    n8    n8    vss  vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xm11    s2    n8    vss  vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Output
* ------------------------------------------------------------------------------
* The first inverter is starved to 100 nA from ib, so s2 can rest near
* mid-rail in cal without a crossover current of microamps.
Xo1p    o1    s2    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xo1n    o1    s2    o1s  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xo1s1   o1s   ib    vss  vss sky130_fd_pr__nfet_01v8 w=2    l=4   ad=0.58  as=0.58  pd=4.58 ps=4.58
Xo1s2   o1s   ib    vss  vss sky130_fd_pr__nfet_01v8 w=2    l=4   ad=0.58  as=0.58  pd=4.58 ps=4.58
Xo2p    out   o1    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xo2n    out   o1    vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Hysteresis
* ------------------------------------------------------------------------------
* A fifth of the ib diode current is steered by the output to the preamp
* side that holds the present state, so the trip moves by I_h/gm_pre either
* way. The preamp stays on its diodes and its nodes swing only tens of mV.
Xhs1    hc    ib    hs1  vss sky130_fd_pr__nfet_01v8 w=2    l=4    ad=0.58  as=0.58  pd=4.58 ps=4.58
Xhs2    hs1   ib    hs2  vss sky130_fd_pr__nfet_01v8 w=2    l=4    ad=0.58  as=0.58  pd=4.58 ps=4.58
Xhs3    hs2   ib    hs3  vss sky130_fd_pr__nfet_01v8 w=2    l=4    ad=0.58  as=0.58  pd=4.58 ps=4.58
Xhs4    hs3   ib    hs4  vss sky130_fd_pr__nfet_01v8 w=2    l=4    ad=0.58  as=0.58  pd=4.58 ps=4.58
Xhs5    hs4   ib    vss  vss sky130_fd_pr__nfet_01v8 w=2    l=4    ad=0.58  as=0.58  pd=4.58 ps=4.58
Xhsp    pre_p hold0 hc   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
Xhsn    pre_n hold1 hc   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42

* hyst_b = nand(hyst_en, not cal)
Xcip    cal_b  cal     vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.244 as=0.244 pd=2.26 ps=2.26
Xcin    cal_b  cal     vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
Xhp1    hyst_b hyst_en vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.244 as=0.244 pd=2.26 ps=2.26
Xhp2    hyst_b cal_b   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.244 as=0.244 pd=2.26 ps=2.26
Xhn1    hyst_b hyst_en hn   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
Xhn2    hn     cal_b   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42

* hold0 = nor(hyst_b, out), hold1 = nor(hyst_b, o1); L=0.15 keeps the load
* on the output nodes small
Xg0p1   g0m    hyst_b  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xg0p2   hold0  out     g0m  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xg0n1   hold0  hyst_b  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xg0n2   hold0  out     vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xg1p1   g1m    hyst_b  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xg1p2   hold1  o1      g1m  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xg1n1   hold1  hyst_b  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xg1n2   hold1  o1      vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends comparator
