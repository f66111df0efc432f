* ==============================================================================
* rx_analog.spice : top wiring of the four analog leaves
* ==============================================================================
.subckt rx_analog vdd vss rf_in ibias thr1 thr0 hyst_en cal trim4 trim3 trim2 trim1 trim0 data
Xbias vdd vss ibias thr1 thr0 cal vref vthr vgb ib_det ib_ota ib_cmp ib_dac bias
Xdet  vdd vss rf_in cal vgb ib_det det_out detector
Xbb   vdd vss det_out inm bb_out baseband
Xcore vdd vss vref inm bb_out vthr trim4 trim3 trim2 trim1 trim0 cal hyst_en data
+     ib_ota ib_cmp ib_dac core

* wire estimates between leaves
Cw_vref   vref   vss 10f
Cw_vthr   vthr   vss 10f
Cw_vgb    vgb    vss 5f
Cw_det    det_out vss 5f
Cw_inm    inm    vss 2f
Cw_bb     bb_out vss 5f
Cw_ib_det ib_det vss 5f
Cw_ib_ota ib_ota vss 5f
Cw_ib_cmp ib_cmp vss 5f
Cw_ib_dac ib_dac vss 5f
.ends rx_analog
