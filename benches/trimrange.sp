* trimrange : comparator trip point at all 32 trim codes
* ==============================================================================
* trimrange.sp : trim DAC range and step sizes, bias and core
* ==============================================================================

.param period = 190u
.param vr = 0.76 vt = 0.782

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
Vdd     vdd   0   {vdd}
Iref    ibias 0   100n

Xbias   vdd 0 ibias thr1 thr0 cal settle settle vref vthr vgb ib_det ib_ota ib_cmp ib_dac bsw bsw_b cfsw cfsw_b vfloor vfloor2 bias
Xcore   vdd 0 vref inm bb_out vthr trim4 trim3 trim2 trim1 trim0 cal hyst_en settle data
+       ib_ota ib_cmp ib_dac core

* receiving diode of the detector on ib_det
Xdetd   ib_det ib_det vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire estimates
Cw_vref   vref   0 10f
Cw_vthr   vthr   0 10f
Cw_inm    inm    0 2f
Cw_bb     bb_out 0 5f
Cw_ib_det ib_det 0 5f
Cw_ib_ota ib_ota 0 5f
Cw_ib_cmp ib_cmp 0 5f
Cw_ib_dac ib_dac 0 5f

* data load, one sky130_fd_sc_hd input
Cload   data  0   2f

* mid-rail reference for the output edges
Rmid1   vdd   mid 10Meg
Rmid2   mid   0   10Meg

* ------------------------------------------------------------------------------
* Inverting stage around the core's OTA
* ------------------------------------------------------------------------------
* bb_out = 2 vinp - vsrc, where vinp is vref plus the OTA's offset. The
* source is centred from the operating point, by vref and vthr and then by
* bb_out itself, so that bb_out - vthr sweeps -67 mV to +73 mV and back at
* 1.5 mV/us in each code period, wide enough for the end codes of a mismatch
* sample. Without the second step a sample's OTA offset, doubled by the
* stage, moved the whole sweep by up to 25 mV.
.param vc = 0
Vsrc    src   0   PULSE({2*vr-vt+0.067+vc} {2*vr-vt-0.073+vc} 0 {period/2-10n} {period/2-10n} 20n {period})
Rin     src   inm 1Meg
Rf      inm   bb_out 1Meg

* Cin to ground and Cf of the baseband give the OTA its designed
* high-frequency feedback factor of 1/31, so the loop keeps its margin.
Cin     inm   0      3p
Cf      inm   bb_out 0.1p

* ------------------------------------------------------------------------------
* Logic pins
* ------------------------------------------------------------------------------
* cal 0, hysteresis off, thr 2; trim counts up one code a period
Vcal    cal_s   0 0
Rcal    cal_s   cal   1k
Rsettle cal_s   settle 1k
Vhyst   hyst_s  0 0
Rhyst   hyst_s  hyst_en 1k
Vthr1   thr1_s  0 {vdd}
Rthr1   thr1_s  thr1  1k
Vthr0   thr0_s  0 0
Rthr0   thr0_s  thr0  1k
Vt0     trim0_s 0 PULSE(0 {vdd} {period}    20n 20n {period-20n}    {2*period})
Rt0     trim0_s trim0 1k
Vt1     trim1_s 0 PULSE(0 {vdd} {2*period}  20n 20n {2*period-20n}  {4*period})
Rt1     trim1_s trim1 1k
Vt2     trim2_s 0 PULSE(0 {vdd} {4*period}  20n 20n {4*period-20n}  {8*period})
Rt2     trim2_s trim2 1k
Vt3     trim3_s 0 PULSE(0 {vdd} {8*period}  20n 20n {8*period-20n}  {16*period})
Rt3     trim3_s trim3 1k
Vt4     trim4_s 0 PULSE(0 {vdd} {16*period} 20n 20n {16*period-20n} {32*period})
Rt4     trim4_s trim4 1k

.control
set num_threads=1
save v(bb_out) v(vthr) v(vref) v(data) v(mid)

* centre the source on the operating point
op
let vr_op = v(vref)
let vt_op = v(vthr)
alterparam vr = $&vr_op
alterparam vt = $&vt_op
reset
op
let vc_op = v(bb_out) - v(vthr) + 0.067
alterparam vc = $&vc_op
reset

tran 0.2u 6.08m
let diff = v(bb_out) - v(vthr)
let tper = 190u
let trips = vector(32)
let failed = 0
let n = 0
while n < 32
  let t0 = n*tper
  let t1 = t0 + tper
  let tr = -1
  let tf = -1
  meas tran tr WHEN v(data)=v(mid) RISE=1 FROM=$&t0 TO=$&t1
  meas tran tf WHEN v(data)=v(mid) FALL=1 FROM=$&t0 TO=$&t1
  if tr < 0 or tf < 0
    let failed = failed + 1
  else
    meas tran dr FIND diff AT=$&tr
    meas tran df FIND diff AT=$&tf
    let trips[n] = 500*(dr + df)
  end
  let n = n + 1
end
if failed > 0
  echo "trimrange: $&failed codes without a crossing"
  quit 1
end

let down = trips[16] - trips[0]
let up = trips[31] - trips[16]
let steps = vector(31)
let n = 0
while n < 31
  let steps[n] = trips[n+1] - trips[n]
  let n = n + 1
end
let widest = vecmax(steps)
let narrowest = vecmin(steps)
let code16 = trips[16]
print trips
echo "trip16_mv = $&code16"
echo "down_mv = $&down"
echo "up_mv = $&up"
echo "widest_step_mv = $&widest"
echo "narrowest_step_mv = $&narrowest"
.endc
.end
