* ==============================================================================
* offset.inc : trip-point offsets before and after the trim search
* ==============================================================================
* Needs v(data), v(done), v(vdd), v(trim4..0), the nodes bb_out, vthr and vref
* of the instance xrx, and the ramp and search times on p_b0, p_bramp,
* p_start, p_a0 and p_aramp. Each offset is the signed distance from the
* baseline to the trip, less v(vthr) - v(vref), the mean of the rising and
* falling trips.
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
