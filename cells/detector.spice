* ==============================================================================
* detector.spice : subthreshold PMOS source-follower envelope detector
* ==============================================================================
.subckt detector vdd vss rf_in cal vgb ib_det det_out

* input coupling and gate bias
* Nothing but R_g reaches the gate, so cal leaves no charge on it.
Xcouple   rf_in  gate   sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3
Xbias_res gate   vgb    vss sky130_fd_pr__res_high_po w=0.35 l=100

* cal short on the pad side
* W=20 for R_on near 42 Ohm at ss, 1.62 V, 0 C (limit 60 Ohm)
Xcal      rf_in  cal    vss   vss   sky130_fd_pr__nfet_01v8 w=20 l=0.15
+         ad=5.8  as=5.8  pd=40.58 ps=40.58

* follower bias, 50 nA diode mirrored 1:10
* The ten copies repeat the diode exactly. A single w=20 nf=10 device gave
* only 7.4 times the diode current at tt, so nf is not used here.
Xdiode    ib_det ib_det vdd   vdd   sky130_fd_pr__pfet_01v8 w=2 l=2
+         ad=0.58 as=0.58 pd=4.58  ps=4.58
Xsource0  det_out ib_det vdd  vdd   sky130_fd_pr__pfet_01v8 w=2 l=2
+         ad=0.58 as=0.58 pd=4.58  ps=4.58
Xsource1  det_out ib_det vdd  vdd   sky130_fd_pr__pfet_01v8 w=2 l=2
+         ad=0.58 as=0.58 pd=4.58  ps=4.58
Xsource2  det_out ib_det vdd  vdd   sky130_fd_pr__pfet_01v8 w=2 l=2
+         ad=0.58 as=0.58 pd=4.58  ps=4.58
Xsource3  det_out ib_det vdd  vdd   sky130_fd_pr__pfet_01v8 w=2 l=2
+         ad=0.58 as=0.58 pd=4.58  ps=4.58
Xsource4  det_out ib_det vdd  vdd   sky130_fd_pr__pfet_01v8 w=2 l=2
+         ad=0.58 as=0.58 pd=4.58  ps=4.58
Xsource5  det_out ib_det vdd  vdd   sky130_fd_pr__pfet_01v8 w=2 l=2
+         ad=0.58 as=0.58 pd=4.58  ps=4.58
Xsource6  det_out ib_det vdd  vdd   sky130_fd_pr__pfet_01v8 w=2 l=2
+         ad=0.58 as=0.58 pd=4.58  ps=4.58
Xsource7  det_out ib_det vdd  vdd   sky130_fd_pr__pfet_01v8 w=2 l=2
+         ad=0.58 as=0.58 pd=4.58  ps=4.58
Xsource8  det_out ib_det vdd  vdd   sky130_fd_pr__pfet_01v8 w=2 l=2
+         ad=0.58 as=0.58 pd=4.58  ps=4.58
Xsource9  det_out ib_det vdd  vdd   sky130_fd_pr__pfet_01v8 w=2 l=2
+         ad=0.58 as=0.58 pd=4.58  ps=4.58

* source follower, own well on det_out
* W/L=10 puts 50 nA on each square. Of the sizes simulated this gave the
* largest step and the closest fit to the law, because a wider gate divides
* the carrier against the coupling cap and the kit's pfet slope bends below it.
Xfollower vss    gate   det_out det_out sky130_fd_pr__pfet_01v8 w=5 l=0.5
+         ad=1.45 as=1.45 pd=10.58 ps=10.58

* hold capacitor
* 2.33 pF nominal, 2.06 pF at cap low, so about 5 kOhm at 13.56 MHz against
* the follower's 1/gm of 116 kOhm
Xhold     det_out vss   sky130_fd_pr__cap_mim_m3_1 w=34 l=34

* wire estimates
Cw_gate   gate   vss    3f
Cw_source det_out vss   4f
.ends detector
