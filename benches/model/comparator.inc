* ==============================================================================
* comparator.inc : comparator and trim DAC driven at bb_out, bias and core
* ==============================================================================
* The core's OTA gets no bias (ib_ota on ground), so its output floats and
* bb_out is driven from vin through 10 kOhm, the OTA's output resistance, as
* in cmptrip. model.py adds the sources of vin (against vref) and of the pin
* nodes *_s, and the parameters t_step and t_stop.

* ------------------------------------------------------------------ supplies and bias
Vdd     vdd   0   {vdd}
Vddc    vddc  0   {vdd}
Iref    ibias 0   100n
Vlow    low   0   0

Xbias   vdd 0 ibias thr1 thr0 cal settle settle vref vthr vgb ib_det ib_ota ib_cmp ib_dac
+       bsw bsw_b cfsw cfsw_b vfloor vfloor2 bias

* receiving diodes of the detector and the OTA, which stay out of this run
Xdetd   ib_det ib_det vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xotad   ib_ota ib_ota 0   0   sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------ comparator and DAC
Xcore   vddc 0 vref vref bb_out vthr trim4 trim3 trim2 trim1 trim0 cal hyst_en settle data
+       0 ib_cmp ib_dac core
Rin     vin   bb_out 10k

* wire estimates, one sky130_fd_sc_hd input on data
Cw_bb   bb_out 0 5f
Cw_vthr vthr   0 10f
Cw_vref vref   0 10f
Cload   data   0 2f

* ------------------------------------------------------------------ pins through 1 kOhm
Rhyst   hyst_s  hyst_en 1k
Rcal    cal_s   cal     1k
Rsettle low     settle  1k
Rthr1   thr1_s  thr1    1k
Rthr0   thr0_s  thr0    1k
Rt4     trim4_s trim4   1k
Rt3     trim3_s trim3   1k
Rt2     trim2_s trim2   1k
Rt1     trim1_s trim1   1k
Rt0     trim0_s trim0   1k

.tran {t_step} {t_stop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save bb_out vthr vref vdd data

* vthr against vref at the four threshold codes, cal low
op
let supply_v = v(vdd)
set supply = "$&supply_v"
let tap0_v = v(vthr) - v(vref)
echo "tap0_v = $&tap0_v"
alter Vthr0 dc = $supply
op
let tap1_v = v(vthr) - v(vref)
echo "tap1_v = $&tap1_v"
alter Vthr1 dc = $supply
alter Vthr0 dc = 0
op
let tap2_v = v(vthr) - v(vref)
echo "tap2_v = $&tap2_v"
alter Vthr0 dc = $supply
op
let tap3_v = v(vthr) - v(vref)
echo "tap3_v = $&tap3_v"
alter Vthr1 dc = 0
alter Vthr0 dc = 0

* trip runs at threshold code 0
run
let difference = v(bb_out) - v(vthr)
wrdata wave.txt difference data
.endc
