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
* thr = 2, hysteresis on, trim 16, each through 1 kOhm. cal is driven from
* either rail through a pair of resistors, one of which is opened.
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
Rcal1  high_src cal     1e15

* carrier input, the reference of the input-referred figure
Vrf   rf_src 0 dc 0 ac 1
Rrf   rf_src rf_in 1k

* ------------------------------------------------------------------ front end
* The leaves are wired as in rx_analog, so that vref is reachable.
Xbias vdd 0 ibias thr1 thr0 cal vref vthr vgb ib_det ib_ota ib_cmp ib_dac bias
Xdet  vdd 0 rf_in cal vgb ib_det det_out detector
Xbb   vdd 0 det_out inm bb_out baseband
Xcore vdd 0 vref inm bb_out vthr trim4 trim3 trim2 trim1 trim0 cal hyst_en data
+     ib_ota ib_cmp ib_dac core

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

* OTA share from the pair, the load mirror and the driver. Its mirror units
* add about 0.1 mV in quadrature at tt.
let ota_sq = onoise_total.m.xcore.xota.xinp.msky130_fd_pr__nfet_01v8^2
let ota_sq = ota_sq + onoise_total.m.xcore.xota.xinm.msky130_fd_pr__nfet_01v8^2
let ota_sq = ota_sq + onoise_total.m.xcore.xota.xld.msky130_fd_pr__pfet_01v8^2
let ota_sq = ota_sq + onoise_total.m.xcore.xota.xlo.msky130_fd_pr__pfet_01v8^2
let ota_sq = ota_sq + onoise_total.m.xcore.xota.xdrv.msky130_fd_pr__pfet_01v8^2
let ota_share = sqrt(ota_sq)*1e3
set ota_share_mv = "$&ota_share"

* ------------------------------------------------------------------ receive, vref quiet
alter cquiet capacitance = 1
noise v(bb_out,vthr) vrf dec 20 10 300k
let total = onoise_total
set rx_quiet = "$&total"
alter cquiet capacitance = 1e-18

* ------------------------------------------------------------------ cal state
alter rcal0 resistance = 1e15
alter rcal1 resistance = 1k
op
let baseline = abs(v(bb_out) - v(vref))*1e3
echo "baseline_cal_mv = $&baseline"
noise v(bb_out,vthr) vrf dec 20 10 300k
let total = onoise_total
set cal_total = "$&total"

* Flicker and white parts of the cal spectrum, from S(f) = a/f + b fitted
* at 100 Hz and 10 kHz, well inside the closed-loop band.
setplot previous
let s_low  = onoise_spectrum[20]^2
let s_high = onoise_spectrum[60]^2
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
echo "ota_share_mv = $ota_share_mv"
echo "noise_cal_mv = $&noise_cal_mv"
echo "noise_cal_white_mv = $&noise_cal_white_mv"
echo "flicker_corner_hz = $&flicker_corner_hz"
echo "fit points: $&f_low Hz, $&f_high Hz"
.endc
.end
