* ==============================================================================
* ota.spice : two-stage Miller OTA, NMOS input, weak inversion
* ==============================================================================
.subckt ota vdd vss inp inm out ib

* bias mirror from the 50 nA reference
* Tail (9 units) and sink (65 units) repeat the diode's own device, because
* narrow nfets at other widths miss the mirror ratio by 15 to 25 %.
Xbias    ib   ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58 $ 50 nA reference diode
Xtail0   tail ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xtail1   tail ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xtail2   tail ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xtail3   tail ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xtail4   tail ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xtail5   tail ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xtail6   tail ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xtail7   tail ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xtail8   tail ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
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
Xsink43  out  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xsink44  out  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xsink45  out  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xsink46  out  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xsink47  out  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xsink48  out  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xsink49  out  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xsink50  out  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xsink51  out  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xsink52  out  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xsink53  out  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xsink54  out  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xsink55  out  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xsink56  out  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xsink57  out  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xsink58  out  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xsink59  out  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xsink60  out  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xsink61  out  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xsink62  out  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xsink63  out  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xsink64  out  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58

* input pair
* Flicker of the pair dominates the OTA noise, yet a larger gate adds a lag
* near GBW through its own charge. At 9 um2 the non-dominant pole still sits
* at 2.3 GBW at ff_hot.
Xinp     o1   inp  tail vss  sky130_fd_pr__nfet_01v8 w=3     l=3    ad=0.87   as=0.87   pd=6.58   ps=6.58
Xinm     d2   inm  tail vss  sky130_fd_pr__nfet_01v8 w=3     l=3    ad=0.87   as=0.87   pd=6.58   ps=6.58

* load mirror
* Same L as Xdrv, which holds the systematic offset within 2 mV at tt,
* ss_cold and ff_hot. Longer loads lowered their flicker but pulled the
* mirror pole down towards GBW and cost more phase than the OTA can spare.
Xld      d2   d2   vdd  vdd  sky130_fd_pr__pfet_01v8 w=5     l=0.18 ad=1.45   as=1.45   pd=10.58  ps=10.58
Xlo      o1   d2   vdd  vdd  sky130_fd_pr__pfet_01v8 w=5     l=0.18 ad=1.45   as=1.45   pd=10.58  ps=10.58

* second stage
* L=0.18 keeps the gate capacitance on o1 small, at the price of a0, which
* falls to 48 dB at ff_hot.
Xdrv     out  o1   vdd  vdd  sky130_fd_pr__pfet_01v8 w=45    l=0.18 ad=13.05  as=13.05  pd=90.58  ps=90.58 $ 3.4 uA, weak inversion

* compensation, no nulling resistor
* About 0.12 pF, for a GBW of 4.6 to 4.8 MHz over the three corners.
Xcc      out  o1   sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8

* wire estimates
Cw_o1    o1   vss  2f
Cw_d2    d2   vss  1f
Cw_tail  tail vss  1f
.ends ota
