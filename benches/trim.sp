* trim : offset at the comparator input before and after the trim search
* ==============================================================================
* trim.sp : offset before and after the search, one mismatch sample
* ==============================================================================
.include cells/rx_analog.spice
.include benches/host.inc

* ------------------------------------------------------------------ timing
* The trip is found on a carrier whose amplitude ramps up and back down, with
* hysteresis off and the 44 mV tap, so the trip lies above the baseline for
* any offset in the trim range. The mean of the rising and falling trips
* cancels the comparator delay.
.param samples   = 255
.param t_b0      = 30u
.param t_bramp   = 80u
.param t_sel     = {t_b0 + 2*t_bramp + 10u}
.param t_start   = {t_sel + 20u}
.param t_search  = {(6 + 5*(samples + 2))*10u}
.param t_a0      = {t_start + t_search + 50u}
.param t_aramp   = 50u
.param t_stop    = {t_a0 + 2*t_aramp + 10u}
Vp_b0     p_b0     0 {t_b0}
Vp_bramp  p_bramp  0 {t_bramp}
Vp_start  p_start  0 {t_start}
Vp_a0     p_a0     0 {t_a0}
Vp_aramp  p_aramp  0 {t_aramp}
Rp_b0     p_b0     0 1meg
Rp_bramp  p_bramp  0 1meg
Rp_start  p_start  0 1meg
Rp_a0     p_a0     0 1meg
Rp_aramp  p_aramp  0 1meg
.tran 500n {t_stop}

* ------------------------------------------------------------------ stimulus
Vrst  rst_src   0 pwl(0 0 {t_sel+10u} 0 {t_sel+10.02u} {vdd})
Vst   start_src 0 pwl(0 0 {t_start} 0 {t_start+20n} {vdd} {t_start+40u} {vdd} {t_start+40.02u} 0)
Vthr1 thr1_src  0 {vdd}
Vthr0 thr0_src  0 {vdd}
Vhys  hyst_src  0 0

* carrier amplitude in volts: 5 to 24 mV and back, later 12 to 20 mV and back
Vamp amp 0 pwl(0 0 {t_b0} 0 {t_b0+20n} 5m {t_b0+t_bramp} 24m {t_b0+2*t_bramp} 5m
+ {t_b0+2*t_bramp+20n} 0 {t_a0} 0 {t_a0+20n} 12m {t_a0+t_aramp} 20m
+ {t_a0+2*t_aramp} 12m {t_a0+2*t_aramp+20n} 0)
Vcar car 0 sin(0 1 13.56meg)
Brf  rf_src 0 v = v(amp)*v(car)
Rrf  rf_src rf_in 1k

* ------------------------------------------------------------------ code 16 fixture
* Kit muxes hold code 16 with cal low until t_sel, then hand the pins to
* trim_sar. The logic is in reset meanwhile, with cal high at its output.
Vsel  sel_src 0 pwl(0 {vdd} {t_sel} {vdd} {t_sel+20n} 0)
Rsel  sel_src sel 1k
Xm_trim4 sar_trim4 vddd sel 0 0 vddd vddd trim4 sky130_fd_sc_hd__mux2_1
Xm_trim3 sar_trim3 0    sel 0 0 vddd vddd trim3 sky130_fd_sc_hd__mux2_1
Xm_trim2 sar_trim2 0    sel 0 0 vddd vddd trim2 sky130_fd_sc_hd__mux2_1
Xm_trim1 sar_trim1 0    sel 0 0 vddd vddd trim1 sky130_fd_sc_hd__mux2_1
Xm_trim0 sar_trim0 0    sel 0 0 vddd vddd trim0 sky130_fd_sc_hd__mux2_1
Xm_cal   sar_cal   0    sel 0 0 vddd vddd cal   sky130_fd_sc_hd__mux2_1

* ------------------------------------------------------------------ device under test
Vdd   vdd  0 {vdd}
Ibias ibias 0 100n
Xrx vdd 0 rf_in ibias thr1 thr0 hyst_en cal trim4 trim3 trim2 trim1 trim0 data rx_analog

.control
save v(data) v(xrx.bb_out) v(xrx.vthr) v(xrx.vref) v(done) v(vdd)
+ v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
+ v(p_b0) v(p_bramp) v(p_start) v(p_a0) v(p_aramp)
run
let half = v(vdd)[0]/2
let t_b0 = v(p_b0)[0]
let t_bramp = v(p_bramp)[0]
let t_a0 = v(p_a0)[0]
let t_aramp = v(p_aramp)[0]
let t_start = v(p_start)[0]
let span = v(xrx.bb_out) - v(xrx.vthr) + v(xrx.vref)

* ------------------------------------------------------------------ before trim
let t_base = t_b0 - 1u
let t_peak = t_b0 + t_bramp
let t_end = t_b0 + 2*t_bramp
meas tran base_b find v(xrx.bb_out) at=$&t_base
meas tran t_up_b   when v(data)=$&half rise=1 from=$&t_b0   to=$&t_peak
meas tran t_down_b when v(data)=$&half fall=1 from=$&t_peak to=$&t_end
meas tran up_b   find span at=$&t_up_b
meas tran down_b find span at=$&t_down_b
let offset_before = (up_b + down_b)/2 - base_b

* ------------------------------------------------------------------ search
meas tran t_done when v(done)=$&half rise=1
let ready = t_done lt (t_a0 - 20u)
if ready
  let t_code = t_done + 5u
  meas tran b4 find v(trim4) at=$&t_code
  meas tran b3 find v(trim3) at=$&t_code
  meas tran b2 find v(trim2) at=$&t_code
  meas tran b1 find v(trim1) at=$&t_code
  meas tran b0 find v(trim0) at=$&t_code
  let code = 16*(b4 gt half) + 8*(b3 gt half) + 4*(b2 gt half) + 2*(b1 gt half) + (b0 gt half)

* ------------------------------------------------------------------ after trim
  let t_base = t_a0 - 1u
  let t_peak = t_a0 + t_aramp
  let t_end = t_a0 + 2*t_aramp
  meas tran base_a find v(xrx.bb_out) at=$&t_base
  meas tran t_up_a   when v(data)=$&half rise=1 from=$&t_a0   to=$&t_peak
  meas tran t_down_a when v(data)=$&half fall=1 from=$&t_peak to=$&t_end
  meas tran up_a   find span at=$&t_up_a
  meas tran down_a find span at=$&t_down_a
  let offset_after = (up_a + down_a)/2 - base_a

  let offset_before_mv = abs(offset_before)*1000
  let offset_after_mv = abs(offset_after)*1000
  let offset_before_signed_mv = offset_before*1000
  let offset_after_signed_mv = offset_after*1000
  let search_ms = (t_done - t_start)*1000
  echo "offset_before_mv = $&offset_before_mv"
  echo "offset_after_mv = $&offset_after_mv"
  echo "offset_before_signed_mv = $&offset_before_signed_mv"
  echo "offset_after_signed_mv = $&offset_after_signed_mv"
  echo "final_code = $&code"
  echo "search_ms = $&search_ms"
else
  echo "trim: the search had not ended before the second ramp"
end
.endc
.end
