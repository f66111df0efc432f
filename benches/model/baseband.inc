* ==============================================================================
* baseband.inc : closed-loop response of the baseband from det_out
* ==============================================================================
* Bias, baseband and core in the receive state, with det_out driven at the
* detector's operating point (parameter det_dc). The detector stays out, so
* its output resistance and C_hold belong to its own time constant.

* ------------------------------------------------------------------ supply and pins
Vdd     vdd     0       {vdd}
Ibias   ibias   0       100n
Vhigh   high    0       {vdd}
Vlow    low     0       0
Rthr1   high    thr1    100
Rthr0   low     thr0    100
Rhyst   high    hyst_en 100
Rcal    low     cal     100
Rsettle low     settle  100
Rtrim4  high    trim4   100
Rtrim3  low     trim3   100
Rtrim2  low     trim2   100
Rtrim1  low     trim1   100
Rtrim0  low     trim0   100

* ------------------------------------------------------------------ blocks
Xbias   vdd 0 ibias thr1 thr0 cal settle settle vref vthr vgb ib_det ib_ota ib_cmp ib_dac
+       bsw bsw_b cfsw cfsw_b vfloor vfloor2 bias
Xbb     vdd 0 det_out inm bb_out cfsw cfsw_b baseband
Xcore   vdd 0 vref inm bb_out vthr trim4 trim3 trim2 trim1 trim0 cal hyst_en settle data
+       ib_ota ib_cmp ib_dac core
Vdet    det_out 0       dc {det_dc} ac 1
Cdata   data    0       5f

* receiving diode of the detector on ib_det
Xdetd   ib_det ib_det vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire estimates of rx_analog
Cw_vref   vref   0 10f
Cw_vthr   vthr   0 10f
Cw_inm    inm    0 2f
Cw_bb     bb_out 0 5f
Cw_ib_det ib_det 0 5f
Cw_ib_ota ib_ota 0 5f
Cw_ib_cmp ib_cmp 0 5f
Cw_ib_dac ib_dac 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save bb_out inm vref

op
let bb_dc_v = v(bb_out)
let inm_dc_v = v(inm)
let vref_v = v(vref)
echo "bb_dc_v = $&bb_dc_v"
echo "inm_dc_v = $&inm_dc_v"
echo "vref_v = $&vref_v"

* from far below the pseudo-resistor corner to far above the loop
ac dec 20 1u 100Meg
let magnitude = mag(v(bb_out))
let phase_deg = 180 / pi * cph(v(bb_out))
wrdata response.txt magnitude phase_deg
.endc
