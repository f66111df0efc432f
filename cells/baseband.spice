* ==============================================================================
* baseband.spice : capacitive-feedback gain stage, pseudo-resistor bias
* ==============================================================================
.subckt baseband vdd vss det_out inm bb_out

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
Xpr1     mid  inm  inm  bb_out sky130_fd_pr__pfet_01v8 w=0.42  l=4    ad=0.1218 as=0.1218 pd=1.42   ps=1.42 $ minimum W for the least junction
Xpr2     mid  bb_out bb_out bb_out sky130_fd_pr__pfet_01v8 w=0.42  l=4    ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* wire estimates
Cw_mid  mid vss 0.5f
.ends baseband
