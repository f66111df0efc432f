* ==============================================================================
* rx_analog.spice : top wiring of the five analog leaves
* ==============================================================================
.subckt rx_analog vdd vss rf_in ibias thr1 thr0 hyst_en cal trim4 trim3 trim2 trim1 trim0
+ settle_bias settle_cf settle_cc data adapt track_a track_b share_a_one share_a_zero
+ share_b_one share_b_zero copy_one clear_levels
Xbias vdd vss ibias thr1 thr0 cal settle_bias settle_cf vref vthr vgb ib_det ib_ota ib_cmp ib_dac
+     bsw bsw_b cfsw cfsw_b vfloor vfloor2 bias
Xdet  vdd vss rf_in cal vgb ib_det bsw bsw_b det_out detector
Xbb   vdd vss det_out inm bb_out cfsw cfsw_b baseband
Xlvl  vdd vss bb_out vref vthr vfloor vfloor2 adapt cal track_a track_b
+     share_a_one share_a_zero share_b_one share_b_zero copy_one clear_levels vcmp levels
Xcore vdd vss vref inm bb_out vcmp trim4 trim3 trim2 trim1 trim0 cal hyst_en settle_cc data
+     ib_ota ib_cmp ib_dac core

* wire estimates between leaves
Cw_vref    vref    vss 10f
Cw_vthr    vthr    vss 10f
Cw_vcmp    vcmp    vss 5f
Cw_vfloor  vfloor  vss 5f
Cw_vfloor2 vfloor2 vss 5f
Cw_vgb     vgb     vss 5f
Cw_det     det_out vss 5f
Cw_inm     inm     vss 2f
Cw_bb      bb_out  vss 10f
Cw_ib_det  ib_det  vss 5f
Cw_ib_ota  ib_ota  vss 5f
Cw_ib_cmp  ib_cmp  vss 5f
Cw_ib_dac  ib_dac  vss 5f
Cw_bsw     bsw     vss 5f
Cw_bsw_b   bsw_b   vss 5f
Cw_cfsw    cfsw    vss 5f
Cw_cfsw_b  cfsw_b  vss 5f
.ends rx_analog
