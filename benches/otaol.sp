* otaol : OTA open loop into 0.25 pF
* ==============================================================================
* otaol.sp : OTA open-loop gain, GBW and phase margin
* ==============================================================================

* ------------------------------------------------------------------ supplies
* The core has its own supply so that its current can be read alone.
Vdd   vdd   0 {vdd}
Vcore vddc  0 {vdd}
Ibias ibias 0 100n

* ------------------------------------------------------------------ controls
* thr = 2, cal low, hysteresis on, trim 16, each through 1 kOhm
Vhigh high_src 0 {vdd}
Vlow  low_src  0 0
Rthr1 high_src thr1    1k
Rthr0 low_src  thr0    1k
Rcal  low_src  cal     1k
Rsettle low_src settle  1k
Rhys  high_src hyst_en 1k
Rt4   high_src trim4   1k
Rt3   low_src  trim3   1k
Rt2   low_src  trim2   1k
Rt1   low_src  trim1   1k
Rt0   low_src  trim0   1k

* ------------------------------------------------------------------ device under test
* The OTA is measured inside core, so the comparator is its load.
Xbias vdd  0 ibias thr1 thr0 cal settle settle vref vthr vgb ib_det ib_ota ib_cmp ib_dac bsw bsw_b cfsw cfsw_b vfloor vfloor2 bias
Xcore vddc 0 vref inm out vthr trim4 trim3 trim2 trim1 trim0 cal hyst_en settle data
+     ib_ota ib_cmp ib_dac core

* The loop is closed at DC through a 1 GOhm, 1 F low-pass from the output,
* so the operating point holds the OTA's own offset and AC sees the loop open.
Rdc   out fb 1g
Cdc   fb  0  1
Vin   inm fb dc 0 ac 1

* load: 0.25 pF less the comparator input, which core already holds
CL    out 0 0.24p

* loads of the other bias outputs
Cl_det  ib_det 0 5f
Cl_data data   0 5f

* Shorting the OTA reference diode leaves the comparator and DAC alone on the
* core supply; the difference is the OTA current.
Rkill ib_ota 0 1e15

.control
set num_threads=1

* ------------------------------------------------------------------ DC
* gm_ratio is read from the schematic's devices at the operating point, so it
* needs the schematic of core.
op
let icore = -i(vcore)
let gm2 = @m.xcore.xota.xdrv.msky130_fd_pr__pfet_01v8[gm]
let gm1 = @m.xcore.xota.xinp.msky130_fd_pr__nfet_01v8[gm]
let gm_ratio = gm2/gm1
let offset_mv = (v(out) - v(vref))*1e3
echo "gm_ratio = $&gm_ratio"
echo "offset_mv = $&offset_mv"

* ------------------------------------------------------------------ AC
ac dec 50 1 1g
let gain    = -v(out)/v(inm)
let gain_db = db(gain)
let phase   = 180/pi*cph(gain)
let a0_db   = gain_db[0]
let gbw_hz  = 0
let phase_gbw = -180
meas ac gbw_hz when gain_db=0 fall=1
meas ac phase_gbw find phase when gain_db=0 fall=1
let gbw_mhz   = gbw_hz/1e6
let pm_ol_deg = 180 + phase_gbw

* Non-dominant pole over GBW, from the phase at GBW less the right-half-plane
* zero at gm_ratio times GBW; the mirror doublet is lumped into it.
let p2_lag_deg  = 90 - pm_ol_deg - 180/pi*atan(1/op1.gm_ratio)
let p2_over_gbw = 1/tan(p2_lag_deg*pi/180)
echo "a0_db = $&a0_db"
echo "gbw_mhz = $&gbw_mhz"
echo "pm_ol_deg = $&pm_ol_deg"
echo "p2_over_gbw = $&p2_over_gbw"

* ------------------------------------------------------------------ OTA off
alter Rkill resistance = 1
op
let idd_ua = (op1.icore + i(vcore))*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
