* ==============================================================================
* rxnoise.inc : receive-state .noise at the comparator input
* ==============================================================================
* Included by benches/rxnoise.py after the models and cells of a chain run
* and the parameters thr_code and hold. The state is that of reception:
* trim 16, cal low, hysteresis on, no carrier behind 1 kOhm, and every settle
* pin low. With hold = 1 the settle pins are high instead, so the baseband is
* a follower and the operating point is found directly; rxnoise.py runs that
* first and sets its bb_out and inm as .nodeset of the receive state, whose
* pseudo-resistor nodes otherwise let ngspice fall back to a transient
* operating point that can land with bb_out at a rail.
Vdd   vdd   0 {vdd}
Ibias ibias 0 100n
Vhigh high_src 0 {vdd}
Vlow  low_src  0 0
Rthr1 thr1_src thr1 1k
Rthr0 thr0_src thr0 1k
Vthr1 thr1_src 0 {thr_code >= 2 ? vdd : 0}
Vthr0 thr0_src 0 {thr_code == 1 || thr_code == 3 ? vdd : 0}
Rhys  high_src hyst_en 1k
Rcal  low_src  cal     1k
Rt4   high_src trim4   1k
Rt3   low_src  trim3   1k
Rt2   low_src  trim2   1k
Rt1   low_src  trim1   1k
Rt0   low_src  trim0   1k
Vset  set_src  0 {hold ? vdd : 0}
Rset  set_src  settle  1k
Vrf   rf_src 0 dc 0 ac 1
Rrf   rf_src rf_in 1k
Xrx   vdd 0 rf_in ibias thr1 thr0 hyst_en cal trim4 trim3 trim2 trim1 trim0
+     settle settle settle data lvl_off lvl_off lvl_off lvl_off lvl_off lvl_off lvl_off lvl_off lvl_off rx_analog
Cdata data 0 5f

* pin-set mode, every level switch open
Rlvl  low_src  lvl_off 1k

.control
set num_threads=1
op
let state_bb_mv = (v(xrx.bb_out) - v(xrx.vref))*1000
let state_inm_mv = (v(xrx.inm) - v(xrx.vref))*1000
let state_bb_v = v(xrx.bb_out)
let state_inm_v = v(xrx.inm)
echo "state_bb_mv = $&state_bb_mv"
echo "state_inm_mv = $&state_inm_mv"
echo "state_bb_v = $&state_bb_v"
echo "state_inm_v = $&state_inm_v"
noise v(xrx.bb_out,xrx.vthr) vrf dec 20 10 300k
let noise_sigma_mv = onoise_total*1000
echo "noise_sigma_mv = $&noise_sigma_mv"
.endc
