* ==============================================================================
* ota.spice : two-stage Miller OTA, NMOS input, weak inversion
* ==============================================================================
.subckt ota vdd vss inp inm out ib

* bias mirror from the 50 nA reference
* Tail (7 units) and sink (43 units) repeat the diode's own device, because
* narrow nfets at other widths miss the mirror ratio by 15 to 25 %.
Xbias    ib   ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58 $ 50 nA reference diode
Xtail0   tail ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xtail1   tail ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xtail2   tail ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xtail3   tail ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xtail4   tail ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xtail5   tail ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xtail6   tail ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xsink0   out  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xsink1   out  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xsink2   out  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xsink3   out  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xsink4   out  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xsink5   out  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xsink6   out  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xsink7   out  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xsink8   out  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xsink9   out  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xsink10  out  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xsink11  out  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xsink12  out  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xsink13  out  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xsink14  out  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xsink15  out  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xsink16  out  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xsink17  out  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xsink18  out  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xsink19  out  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xsink20  out  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xsink21  out  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xsink22  out  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xsink23  out  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xsink24  out  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xsink25  out  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xsink26  out  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xsink27  out  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xsink28  out  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xsink29  out  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xsink30  out  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xsink31  out  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xsink32  out  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xsink33  out  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xsink34  out  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xsink35  out  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xsink36  out  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xsink37  out  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xsink38  out  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xsink39  out  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xsink40  out  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xsink41  out  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xsink42  out  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58

* input pair
* The pfet's weak-inversion gm/Id is only 0.7 of the nfet's, so the pair is
* held in moderate inversion (W/L 0.75) to keep gm2/gm1 above 10. L=3 trades
* flicker noise against the phase margin that a larger gate costs.
Xinp     o1   inp  tail vss  sky130_fd_pr__nfet_01v8 w=2.25  l=3    ad=0.6525 as=0.6525 pd=5.08   ps=5.08
Xinm     d2   inm  tail vss  sky130_fd_pr__nfet_01v8 w=2.25  l=3    ad=0.6525 as=0.6525 pd=5.08   ps=5.08

* load mirror
Xld      d2   d2   vdd  vdd  sky130_fd_pr__pfet_01v8 w=5     l=0.25 ad=1.45   as=1.45   pd=10.58  ps=10.58 $ same density as Xdrv
Xlo      o1   d2   vdd  vdd  sky130_fd_pr__pfet_01v8 w=5     l=0.25 ad=1.45   as=1.45   pd=10.58  ps=10.58

* second stage
Xdrv     out  o1   vdd  vdd  sky130_fd_pr__pfet_01v8 w=61.4  l=0.25 ad=17.81  as=17.81  pd=123.4  ps=123.4 $ 5 x 43 / 3.5, weak inversion

* compensation, no nulling resistor
* 0.13 pF, which puts GBW near 3.5 MHz with the non-dominant pole above
* 2.2 GBW into 0.25 pF at every corner.
Xcc      out  o1   sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* wire estimates
Cw_o1    o1   vss  2f
Cw_d2    d2   vss  1f
Cw_tail  tail vss  1f
.ends ota
