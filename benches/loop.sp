* loop : baseband loop gain by a Tian probe at the OTA output
* ==============================================================================
* loop.sp : baseband loop gain, phase margin and crossover
* ==============================================================================

* ------------------------------------------------------------------ supplies
Vdd   vdd   0 {vdd}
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

* no carrier, from 1 kOhm
Vrf   rf_src 0 0
Rrf   rf_src rf_in 1k

* ------------------------------------------------------------------ front end
* The leaves are wired as in rx_analog, except that bb_out is broken between
* the OTA output with the comparator (bb_core) and the feedback side (bb_out).
Xbias vdd 0 ibias thr1 thr0 cal settle settle vref vthr vgb ib_det ib_ota ib_cmp ib_dac bsw bsw_b cfsw cfsw_b vfloor vfloor2 bias
Xdet  vdd 0 rf_in cal vgb ib_det bsw bsw_b det_out detector
Xbb   vdd 0 det_out inm bb_out cfsw cfsw_b baseband
Xcore vdd 0 vref inm bb_core vthr trim4 trim3 trim2 trim1 trim0 cal hyst_en settle data
+     ib_ota ib_cmp ib_dac core

* wire estimates, as in rx_analog, bb_out on the OTA side
Cw_vref   vref    0 10f
Cw_vthr   vthr    0 10f
Cw_vgb    vgb     0 5f
Cw_det    det_out 0 5f
Cw_inm    inm     0 2f
Cw_bb     bb_core 0 5f
Cw_ib_det ib_det  0 5f
Cw_ib_ota ib_ota  0 5f
Cw_ib_cmp ib_cmp  0 5f
Cw_ib_dac ib_dac  0 5f

* data loads a kit buffer input in the chain
Cdata data 0 5f

* ------------------------------------------------------------------ Tian probe
* Vprobe carries the voltage injection, Iprobe the current injection.
Vprobe bb_out  bb_core dc 0 ac 1
Iprobe 0       bb_core dc 0 ac 0

.control
set num_threads=1
save bb_core bb_out vprobe#branch

* voltage injection
ac dec 40 0.1 100meg
let tv = -v(bb_core)/v(bb_out)

* current injection
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 0.1 100meg
let iy = -i(vprobe)
let ti = 1/iy - 1

* loop gain, T = (Tv Ti - 1)/(Tv + Ti + 2)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let t_db = db(t)
let t_phase = 180/pi*cph(t)
wrdata loop_gain.txt t_db t_phase
let ugf_hz = 0
let phase_ugf = -180
meas ac ugf_hz when t_db=0 fall=last
meas ac phase_ugf find t_phase when t_db=0 fall=last
let ugf_khz = ugf_hz/1e3
let phase_margin_deg = 180 + phase_ugf
let t_db_1khz = 0
meas ac t_db_1khz find t_db at=1k
echo "phase_margin_deg = $&phase_margin_deg"
echo "ugf_khz = $&ugf_khz"
echo "loop_gain_1khz_db = $&t_db_1khz"
.endc
.end
