* bbnoise : baseband noise at the comparator input, .noise estimate
* ==============================================================================
* bbnoise.sp : noise of bb_out against vthr, receive and cal states
* ==============================================================================
* Every figure here is an estimate from the small-signal .noise analysis,
* integrated from 10 Hz to 300 kHz at the operating point of each state.

* ------------------------------------------------------------------ supplies
Vdd   vdd   0 {vdd}
Ibias ibias 0 100n

* ------------------------------------------------------------------ controls
* thr = 2, hysteresis on, trim 16, each through 1 kOhm. cal and the Cf
* settle pins are driven from either rail through a pair of resistors, one
* of which is opened.
Vhigh  high_src 0 {vdd}
Vlow   low_src  0 0
Rthr1  high_src thr1    1k
Rthr0  low_src  thr0    1k
Rhys   high_src hyst_en 1k
Rt4    high_src trim4   1k
Rt3    low_src  trim3   1k
Rt2    low_src  trim2   1k
Rt1    low_src  trim1   1k
Rt0    low_src  trim0   1k
Rcal0  low_src  cal     1k
Rsettle0 low_src settle 1k
Rsettle1 high_src settle 1e15
Rsettleb low_src settle_b 1k
Rcal1  high_src cal     1e15

* carrier input, the reference of the input-referred figure
Vrf   rf_src 0 dc 0 ac 1
Rrf   rf_src rf_in 1k

* ------------------------------------------------------------------ front end
* The leaves are wired as in rx_analog, so that vref is reachable.
Xbias vdd 0 ibias thr1 thr0 cal settle_b settle vref vthr vgb ib_det ib_ota ib_cmp ib_dac bsw bsw_b cfsw cfsw_b vfloor vfloor2 bias
Xdet  vdd 0 rf_in cal vgb ib_det bsw bsw_b det_out detector
Xbb   vdd 0 det_out inm bb_out cfsw cfsw_b baseband
Xcore vdd 0 vref inm bb_out vthr_in trim4 trim3 trim2 trim1 trim0 cal hyst_en settle data
+     ib_ota ib_cmp ib_dac core

* The comparator's threshold input is fed through Vcmp, the reference of
* the cal-state figure, which then holds the comparator's own noise too.
Vcmp  vthr_in vthr dc 0 ac 1

* wire estimates, as in rx_analog
Cw_vref   vref    0 10f
Cw_vthr   vthr    0 10f
Cw_vgb    vgb     0 5f
Cw_det    det_out 0 5f
Cw_inm    inm     0 2f
Cw_bb     bb_out  0 5f
Cw_ib_det ib_det  0 5f
Cw_ib_ota ib_ota  0 5f
Cw_ib_cmp ib_cmp  0 5f
Cw_ib_dac ib_dac  0 5f
Cdata     data    0 5f

* Raised to 1 F in one run, this shorts the noise of vref alone.
Cquiet vref 0 1e-18

.control
set num_threads=1

* ------------------------------------------------------------------ receive
op
let baseline = abs(v(bb_out) - v(vref))*1e3
echo "baseline_receive_mv = $&baseline"
noise v(bb_out,vthr) vrf dec 20 10 300k 1
let total = onoise_total
set rx_total = "$&total"

* ------------------------------------------------------------------ receive, vref quiet
alter cquiet capacitance = 1
noise v(bb_out,vthr) vrf dec 20 10 300k
let total = onoise_total
set rx_quiet = "$&total"
alter cquiet capacitance = 1e-18

* ------------------------------------------------------------------ cal state
* As during the search: cal high, Cf shorted and the settle compensation in,
* the bias switches already open.
alter rcal0 resistance = 1e15
alter rcal1 resistance = 1k
alter rsettle0 resistance = 1e15
alter rsettle1 resistance = 1k
op
let baseline = abs(v(bb_out) - v(vref))*1e3
echo "baseline_cal_mv = $&baseline"
noise v(xcore.pre_p,xcore.pre_n) vcmp dec 20 10 300k
let total = inoise_total
set cal_total = "$&total"

* Flicker and white parts of the cal spectrum, from S(f) = a/f + b fitted
* at 100 Hz and 10 kHz, well inside the closed-loop band.
setplot previous
let s_low  = inoise_spectrum[20]^2
let s_high = inoise_spectrum[60]^2
let f_low  = frequency[20]
let f_high = frequency[60]
let flicker_a = (s_low - s_high)/(1/f_low - 1/f_high)
let white_b   = s_high - flicker_a/f_high
let flicker_corner_hz = flicker_a/white_b
let white_sq = $cal_total^2 - flicker_a*ln(300e3/10)
let noise_cal_white_mv = sqrt(white_sq)*1e3

let noise_mv      = $rx_total*1e3
let vref_share_mv = sqrt($rx_total^2 - $rx_quiet^2)*1e3
let noise_cal_mv  = $cal_total*1e3
echo "noise_mv = $&noise_mv"
echo "vref_share_mv = $&vref_share_mv"
echo "noise_cal_mv = $&noise_cal_mv"
echo "noise_cal_white_mv = $&noise_cal_white_mv"
echo "flicker_corner_hz = $&flicker_corner_hz"
echo "fit points: $&f_low Hz, $&f_high Hz"
.endc
.end
