* ==============================================================================
* detector.spice : subthreshold PMOS source-follower envelope detector
* ==============================================================================
.subckt detector vdd vss rf_in cal vgb ib_det bsw bsw_b det_out

* input coupling and gate bias
* Nothing but R_g reaches the gate, so cal leaves no charge on it.
* R_g at 50 kOhm halves its thermal noise at the gate against 100 kOhm, and
* C_ac at 2.4 pF keeps the corner near 1.3 MHz.
Xcouple   rf_in  gate   sky130_fd_pr__cap_mim_m3_1 w=34.4 l=34.4
Xbias_res gate   vgb    vss sky130_fd_pr__res_high_po w=0.35 l=50

* cal short on the pad side
* W=20 for R_on near 42 Ohm at ss, 1.62 V, 0 C (limit 60 Ohm)
Xcal      rf_in  cal    vss   vss   sky130_fd_pr__nfet_01v8 w=20 l=0.15
+         ad=5.8  as=5.8  pd=40.58 ps=40.58

* follower bias, 50 nA diode mirrored 1:10
* The ten copies repeat the diode exactly. A single w=20 nf=10 device gave
* only 7.4 times the diode current at tt, so nf is not used here. L=16 puts
* each unit well above weak inversion, which lowers its gm, and so its drain
* noise, for the same current.
Xdiode    ib_det  ib_det      vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16
+         ad=0.145 as=0.145 pd=1.58 ps=1.58
Xsource0  det_out mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16
+         ad=0.145 as=0.145 pd=1.58 ps=1.58
Xsource1  det_out mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16
+         ad=0.145 as=0.145 pd=1.58 ps=1.58
Xsource2  det_out mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16
+         ad=0.145 as=0.145 pd=1.58 ps=1.58
Xsource3  det_out mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16
+         ad=0.145 as=0.145 pd=1.58 ps=1.58
Xsource4  det_out mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16
+         ad=0.145 as=0.145 pd=1.58 ps=1.58
Xsource5  det_out mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16
+         ad=0.145 as=0.145 pd=1.58 ps=1.58
Xsource6  det_out mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16
+         ad=0.145 as=0.145 pd=1.58 ps=1.58
Xsource7  det_out mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16
+         ad=0.145 as=0.145 pd=1.58 ps=1.58
Xsource8  det_out mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16
+         ad=0.145 as=0.145 pd=1.58 ps=1.58
Xsource9  det_out mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16
+         ad=0.145 as=0.145 pd=1.58 ps=1.58

* mirror gate filter
* The diode and the bias cell's sink would put ten times their noise current
* into the follower, so the copies take their gate from ib_det through a
* pseudo-resistor (two pfets at Vgs = 0, well on ib_det) with 5 pF to vdd.
* It is 8 GOhm at tt, 1.1 TOhm at ss_cold and 75 MOhm at ff_hot, so the corner
* is 4 Hz, 0.03 Hz and 430 Hz, and the 5 pF (about 2500 um2) leaves its kT/C
* below the band at tt. The low corner at ss_cold slows power-up settling.
Xfilter1  mirror_gate mirror_gate ib_det ib_det sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+         ad=0.122 as=0.122 pd=1.42 ps=1.42
Xfilter2  ib_det  ib_det  mirror_gate ib_det sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+         ad=0.122 as=0.122 pd=1.42 ps=1.42
Xgatecap  mirror_gate vdd sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* mirror gate settle switch
* Shorts the filter from reset until the bias release, so the 5 pF need not
* charge through the pseudo-resistor. An nfet in an isolated p-well on
* ib_det keeps every junction on the held node off the rails, and the
* p-well's junction to its deep n-well lands on the driven ib_det. The pfet
* dummy on the complementary ramp, off for the whole ramp, returns most of
* the overlap charge: the kick is under 1 uV at tt, -6 uV at ss_cold, where
* it stays for seconds, and +25 uV at ff_hot, where it decays in 0.4 ms.
Xmsw      mirror_gate bsw ib_det ib_det sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+         ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmdummy   mirror_gate bsw_b mirror_gate ib_det sky130_fd_pr__pfet_01v8 w=0.74 l=0.15
+         ad=0.2146 as=0.2146 pd=2.06 ps=2.06

* source follower, own well on det_out
* W/L=10 as before, at four times the gate area of W=5 L=0.5, which cuts its
* flicker noise. The gate charge that the follower draws while the carrier is
* on grows with its area and has to come from the filtered vgb, so a burst
* leaves vgb and det_out low for a while. W=20 L=2 was quieter but drew 4.3 fC
* per 40 us burst at ff_hot. Wider gates at L=1 or below missed the law by more
* than 10 % at ff_hot.
Xfollower vss    gate   det_out det_out sky130_fd_pr__pfet_01v8 w=10 l=1
+         ad=2.9  as=2.9  pd=20.58 ps=20.58

* hold capacitor
* 2.33 pF nominal, 2.06 pF at cap low, so about 5 kOhm at 13.56 MHz against
* the follower's 1/gm of 116 kOhm
Xhold     det_out vss   sky130_fd_pr__cap_mim_m3_1 w=34 l=34

* wire estimates
Cw_gate   gate   vss    3f
Cw_source det_out vss   4f
Cw_mirror mirror_gate vss 3f
.ends detector
