* biascur : bias line and supply currents of every leaf at rest
* ==============================================================================
* biascur.sp : bias line and supply currents, leaf by leaf
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies, one a leaf
* ------------------------------------------------------------------------------
Vdd_bias  vdd_bias 0 {vdd}
Vdd_det   vdd_det  0 {vdd}
Vdd_bb    vdd_bb   0 {vdd}
Vdd_core  vdd_core 0 {vdd}

* host reference sink
Iref      ib_host  0 100n
Vm_ref    ibias    ib_host 0

* ------------------------------------------------------------------------------
* Leaves with the nets of rx_analog, ammeters on the bias lines
* ------------------------------------------------------------------------------
Xbias   vdd_bias 0 ibias thr1 thr0 cal settle settle vref vthr vgb ib_det_b ib_ota_b ib_cmp_b ib_dac_b bsw bsw_b cfsw cfsw_b vfloor vfloor2 bias
Xdet    vdd_det  0 rf_in cal vgb ib_det bsw bsw_b det_out detector
Xbb     vdd_bb   0 det_out inm bb_out cfsw cfsw_b baseband
Xcore   vdd_core 0 vref inm bb_out vthr trim4 trim3 trim2 trim1 trim0 cal hyst_en settle data
+       ib_ota ib_cmp ib_dac core

Vm_det  ib_det_b ib_det 0
Vm_ota  ib_ota_b ib_ota 0
Vm_cmp  ib_cmp_b ib_cmp 0
Vm_dac  ib_dac_b ib_dac 0

* wire estimates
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

* data load, one sky130_fd_sc_hd input
Cload   data  0   2f

* ------------------------------------------------------------------------------
* Stimuli at rest
* ------------------------------------------------------------------------------
* no carrier, 1 kOhm source
Vrf     rf_s    0 0
Rrf     rf_s    rf_in 1k

* cal 0, thr 2, trim 16, hysteresis on
Vcal    cal_s   0 0
Rcal    cal_s   cal   1k
Rsettle cal_s   settle 1k
Vhyst   hyst_s  0 {vdd}
Rhyst   hyst_s  hyst_en 1k
Vthr1   thr1_s  0 {vdd}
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
save i(Vm_ref) i(Vm_det) i(Vm_ota) i(Vm_cmp) i(Vm_dac)
+    i(Vdd_bias) i(Vdd_det) i(Vdd_bb) i(Vdd_core) v(vref) v(vthr) v(vgb)

* Currents come from the end of a transient, because a failed operating
* point would silently start the transient from a different state.
tran 0.5u 100u
meas tran m_ref  AVG i(Vm_ref)   FROM=90u TO=100u
meas tran m_det  AVG i(Vm_det)   FROM=90u TO=100u
meas tran m_ota  AVG i(Vm_ota)   FROM=90u TO=100u
meas tran m_cmp  AVG i(Vm_cmp)   FROM=90u TO=100u
meas tran m_dac  AVG i(Vm_dac)   FROM=90u TO=100u
meas tran s_bias AVG i(Vdd_bias) FROM=90u TO=100u
meas tran s_det  AVG i(Vdd_det)  FROM=90u TO=100u
meas tran s_bb   AVG i(Vdd_bb)   FROM=90u TO=100u
meas tran s_core AVG i(Vdd_core) FROM=90u TO=100u
meas tran m_vref AVG v(vref)     FROM=90u TO=100u
meas tran m_vthr AVG v(vthr)     FROM=90u TO=100u
meas tran m_vgb  AVG v(vgb)      FROM=90u TO=100u

* ib_det is sunk by the bias cell, so its current flows back through Vm_det
let i_ref_na       = m_ref*1e9
let i_det_ref_na   = -m_det*1e9
let i_ota_ref_na   = m_ota*1e9
let i_cmp_ref_na   = m_cmp*1e9
let i_dac_ref_na   = m_dac*1e9
let i_bias_cell_ua = -s_bias*1e6
let i_detector_ua  = -s_det*1e6
let i_baseband_ua  = -s_bb*1e6
let i_core_ua      = -s_core*1e6
let idd_total_ua   = i_bias_cell_ua + i_detector_ua + i_baseband_ua + i_core_ua
let vref_mv        = m_vref*1e3
let vgb_mv         = m_vgb*1e3
let thr_mv         = (m_vthr - m_vref)*1e3
echo "i_ref_na = $&i_ref_na"
echo "i_det_ref_na = $&i_det_ref_na"
echo "i_ota_ref_na = $&i_ota_ref_na"
echo "i_cmp_ref_na = $&i_cmp_ref_na"
echo "i_dac_ref_na = $&i_dac_ref_na"
echo "i_bias_cell_ua = $&i_bias_cell_ua"
echo "i_detector_ua = $&i_detector_ua"
echo "i_core_ua = $&i_core_ua"
echo "i_baseband_ua = $&i_baseband_ua"
echo "idd_total_ua = $&idd_total_ua"
echo "vref_mv = $&vref_mv"
echo "vgb_mv = $&vgb_mv"
echo "thr_mv = $&thr_mv"
.endc
.end
