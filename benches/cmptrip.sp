* cmptrip : comparator trip points, hysteresis, delay and current
* ==============================================================================
* cmptrip.sp : comparator and trim DAC trip, hysteresis, delay
* ==============================================================================

.param tup = 0.003 tdn = -0.003 hyst = 0

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
Vdd     vdd   0   {vdd}
Vddc    vddc  0   {vdd}
Iref    ibias 0   100n

Xbias   vdd 0 ibias thr1 thr0 cal settle settle vref vthr vgb ib_det ib_ota ib_cmp ib_dac bsw bsw_b cfsw cfsw_b vfloor vfloor2 bias

* receiving diodes of the detector and the OTA, which stay out of this bench
Xdetd   ib_det ib_det vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xotad   ib_ota ib_ota 0   0   sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
* The comparator and DAC are reached through the core. Its OTA gets no bias
* (ib_ota tied to ground), so its output goes high-impedance, the bench
* drives bb_out, and the core supply carries only the comparator and DAC.
Xcore   vddc 0 vref vref bb_out vthr trim4 trim3 trim2 trim1 trim0 cal hyst_en settle data
+       0 ib_cmp ib_dac core

* wire estimates
Cw_bb    bb_out 0 5f
Cw_vthr  vthr   0 10f
Cw_vref  vref   0 10f

* data load, one sky130_fd_sc_hd input
Cload   data  0   2f

* mid-rail reference for the output edges
Rmid1   vdd   mid 10Meg
Rmid2   mid   0   10Meg

* ------------------------------------------------------------------------------
* Stimuli
* ------------------------------------------------------------------------------
* bb_out rides on vref through a floating source and 10 kOhm, the source
* impedance of the OTA output. Ramp 0.3 mV/us both ways, then a step to
* 10 mV beyond each trip point for the delay.
Vin     vin   vref PWL(0 -15m 10u -15m 110u 15m 210u -15m 220u -15m
+                      300u -15m 300.02u {tup+0.01} 330u {tup+0.01}
+                      330.02u {tdn-0.01} 360u {tdn-0.01})
Rin     vin   bb_out 10k

* logic pins through 1 kOhm, code 16, thr 0
Vhyst   hyst_en_s 0 {hyst*vdd}
Rhyst   hyst_en_s hyst_en 1k
Vcal    cal_s   0 0
Rcal    cal_s   cal   1k
Rsettle cal_s   settle 1k
Vthr1   thr1_s  0 0
Rthr1   thr1_s  thr1  1k
Vthr0   thr0_s  0 0
Rthr0   thr0_s  thr0  1k
Vt4     trim4_s 0 {vdd}
Rt4     trim4_s trim4 1k
Vt3     trim3_s 0 0
Rt3     trim3_s trim3 1k
Vt2     trim2_s 0 0
Rt2     trim2_s trim2 1k
Vt1     trim1_s 0 0
Rt1     trim1_s trim1 1k
Vt0     trim0_s 0 0
Rt0     trim0_s trim0 1k

.control
set num_threads=1
save v(bb_out) v(vthr) v(data) v(mid) i(vddc)

* ramps with hysteresis off
tran 0.1u 215u
let t_up = -1
let t_dn = -1
meas tran t_up WHEN v(data)=v(mid) RISE=1
meas tran t_dn WHEN v(data)=v(mid) FALL=1
if t_up < 0 or t_dn < 0
  echo "cmptrip: no crossing with hysteresis off"
  quit 1
end
let dif = v(bb_out) - v(vthr)
meas tran d_up FIND dif AT=t_up
meas tran d_dn FIND dif AT=t_dn
let off_up = d_up*1000
let off_dn = d_dn*1000
echo "trip_up_off_mv = $&off_up"
echo "trip_down_off_mv = $&off_dn"

* ramps with hysteresis on, then the delay steps
alterparam hyst = 1
reset
tran 0.1u 215u
let t_up = -1
let t_dn = -1
meas tran t_up WHEN v(data)=v(mid) RISE=1
meas tran t_dn WHEN v(data)=v(mid) FALL=1
if t_up < 0 or t_dn < 0
  echo "cmptrip: no crossing with hysteresis on"
  quit 1
end
let dif = v(bb_out) - v(vthr)
meas tran h_up FIND dif AT=t_up
meas tran h_dn FIND dif AT=t_dn
meas tran idd AVG i(vddc) FROM=200u TO=210u
let on_up = h_up*1000
let on_dn = h_dn*1000
let hyst = on_up - on_dn
let idd_ua = -idd*1e6
echo "trip_up_mv = $&on_up"
echo "trip_down_mv = $&on_dn"
echo "hyst_mv = $&hyst"
echo "idd_ua = $&idd_ua"

let tup_v = h_up
let tdn_v = h_dn
alterparam tup = $&tup_v
alterparam tdn = $&tdn_v
reset
tran 0.02u 360u 290u
let t_r = -1
let t_f = -1
meas tran t_r WHEN v(data)=v(mid) RISE=1 FROM=300u
meas tran t_f WHEN v(data)=v(mid) FALL=1 FROM=330u
if t_r < 0 or t_f < 0
  echo "cmptrip: no output edge after the delay steps"
  quit 1
end
let del_r = (t_r - 300.01u)*1e6
let del_f = (t_f - 330.01u)*1e6
let delay = del_r
if del_f > del_r
  let delay = del_f
end
echo "delay_rise_us = $&del_r"
echo "delay_fall_us = $&del_f"
echo "delay_us = $&delay"
.endc
.end
