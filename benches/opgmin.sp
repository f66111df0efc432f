* opgmin : front-end operating point at gmin 1e-15 and 1e-16
* ==============================================================================
* opgmin.sp : pseudo-resistor nodes against gmin, and the baseline
* ==============================================================================
.include cells/rx_analog.spice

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

* ------------------------------------------------------------------ device under test
Xrx   vdd 0 rf_in ibias thr1 thr0 hyst_en cal trim4 trim3 trim2 trim1 trim0 settle settle settle data
+     lvl_off lvl_off lvl_off lvl_off lvl_off lvl_off lvl_off lvl_off lvl_off rx_analog
Cdata data 0 5f

* pin-set mode, every level switch open
Rlvl  low_src  lvl_off 1k

.control
set num_threads=1
save xrx.inm xrx.bb_out xrx.vref

* configured gmin
op
let inm_1 = v(xrx.inm)
let bb_1  = v(xrx.bb_out)
let baseline_mv = abs(v(xrx.bb_out) - v(xrx.vref))*1e3

* ten times smaller
option gmin=1e-16
op
let inm_delta_mv = abs(v(xrx.inm) - op1.inm_1)*1e3
let bb_delta_mv  = abs(v(xrx.bb_out) - op1.bb_1)*1e3
echo "inm_delta_mv = $&inm_delta_mv"
echo "bb_delta_mv = $&bb_delta_mv"
echo "baseline_mv = $&op1.baseline_mv"
.endc
.end
