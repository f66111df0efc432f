* ==============================================================================
* baseband.spice : capacitive-feedback gain stage, pseudo-resistor bias
* ==============================================================================
.subckt baseband vdd vss det_out inm bb_out cfsw cfsw_b

* input capacitor, 40 units of Cf for a ratio that tracks over corners
Xcin0   det_out inm sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
Xcin1   det_out inm sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
Xcin2   det_out inm sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
Xcin3   det_out inm sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
Xcin4   det_out inm sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
Xcin5   det_out inm sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
Xcin6   det_out inm sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
Xcin7   det_out inm sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
Xcin8   det_out inm sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
Xcin9   det_out inm sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
Xcin10  det_out inm sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
Xcin11  det_out inm sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
Xcin12  det_out inm sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
Xcin13  det_out inm sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
Xcin14  det_out inm sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
Xcin15  det_out inm sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
Xcin16  det_out inm sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
Xcin17  det_out inm sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
Xcin18  det_out inm sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
Xcin19  det_out inm sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
Xcin20  det_out inm sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
Xcin21  det_out inm sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
Xcin22  det_out inm sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
Xcin23  det_out inm sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
Xcin24  det_out inm sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
Xcin25  det_out inm sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
Xcin26  det_out inm sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
Xcin27  det_out inm sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
Xcin28  det_out inm sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
Xcin29  det_out inm sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
Xcin30  det_out inm sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
Xcin31  det_out inm sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
Xcin32  det_out inm sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
Xcin33  det_out inm sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
Xcin34  det_out inm sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
Xcin35  det_out inm sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
Xcin36  det_out inm sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
Xcin37  det_out inm sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
Xcin38  det_out inm sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
Xcin39  det_out inm sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9

* feedback capacitor
Xcf     bb_out  inm sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9

* pseudo-resistor
* Both pfets sit in one n-well tied to bb_out, so every junction on inm and
* on the middle node goes to bb_out and none to a rail. Each device gates
* from its outer end, so the middle node follows the conducting side and only
* the inm diffusion is ever forward biased (inm above bb_out).
Xpr1     mid  inm  inm  bb_out sky130_fd_pr__pfet_01v8 w=0.42  l=4    ad=0.1218 as=0.063  pd=1.42   ps=0.71 $ inm diffusion shared with Xcfp
Xpr2     mid  bb_out bb_out bb_out sky130_fd_pr__pfet_01v8 w=0.42  l=4    ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* Cf short
* Closed from reset until the end of the search, so the search trims the
* follower state, whose DC point the pseudo-resistor keeps afterwards. A
* complementary switch in the pseudo-resistor's wells on bb_out, so every
* junction on inm goes to bb_out in parallel with the pseudo-resistor. The
* pfet shares its inm diffusion with Xpr1 (their areas are split), which
* keeps the p+ junction on inm at the size of one contacted diffusion. The
* nfet's p-well sits in a deep n-well on vdd. The gates ramp over about
* 15 us in opposite directions, so the channel charge returns through the
* switch while it still conducts, and the overlap charge that each gate
* couples into inm once it is off cancels between the two. The pfet is 3.3
* times wider because its overlap per um is that much smaller in these bins.
Xcfn     inm  cfsw   bb_out bb_out sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcfp     inm  cfsw_b bb_out bb_out sky130_fd_pr__pfet_01v8 w=1.4  l=0.15 ad=0.063 as=0.406 pd=0.71 ps=3.38

* wire estimates
Cw_mid  mid vss 0.5f
.ends baseband
