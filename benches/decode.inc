* ==============================================================================
* decode.inc : decoding, noise margins, release and supply of a chain run
* ==============================================================================
* Needs v(data), v(done), v(vdd), i(vdd), sar_settle_cf, the nodes of the
* instance xrx, the pattern and last search starts on p_tp and p_start, the
* count of that search on p_rise, the threshold code on p_thr, hysteresis
* on p_hyst, the pattern
* from tp and the carrier ramp of pattern.inc.
.control
* ------------------------------------------------------------------ transient
save v(data) v(xrx.bb_out) v(xrx.vcmp) v(xrx.vref) v(done) v(p_shift) v(p_ramp) v(p_tp) v(p_start) v(p_thr) v(p_rise) v(p_hyst)
+ v(vdd) i(vdd) v(sar_settle_cf) v(xrx.vgb) v(xrx.xbias.vgb_raw) v(xrx.ib_det)
+ v(xrx.xdet.mirror_gate)
run

let last = length(v(vdd)) - 1
let half = v(vdd)[last]/2
let tp = v(p_tp)[0]
let t_start = v(p_start)[0]
let done_rise = v(p_rise)[0]
let thr_code_used = v(p_thr)[0]
let hysteresis_on = v(p_hyst)[0] gt 0.5
* The comparator's reference is vcmp: vthr in the pin-set mode, the level
* samplers' reference in the adaptive mode.
let span = v(xrx.bb_out) - v(xrx.vcmp)
let baseline = v(xrx.bb_out) - v(xrx.vref)

* ------------------------------------------------------------------ search and release
let t_done = -1
meas tran t_done when v(done)=$&half rise=$&done_rise
let ready = (t_done gt 0) and (t_done lt (tp - 20u))
if ready
  let t_rel = -1
  meas tran t_rel when v(sar_settle_cf)=$&half fall=$&done_rise
  let t_before = t_start - 1u
  let t_pre    = t_rel - 1u
  let t_after  = t_done + 10u
  meas tran bb_before find baseline at=$&t_before
  meas tran bb_pre    find baseline at=$&t_pre
  meas tran bb_after  find baseline at=$&t_after
  let cal_step = abs(bb_after - bb_before)*1000
  let release_step_signed_mv = (bb_after - bb_pre)*1000
  let release_step_mv = abs(release_step_signed_mv)

* Held nodes at the Cf release against their drive, referred to bb_out by
* the small-signal gains of 37 (vgb) and 13 (mirror gate).
  let vgb_offset = v(xrx.vgb) - v(xrx.xbias.vgb_raw)
  let mirror_offset = v(xrx.xdet.mirror_gate) - v(xrx.ib_det)
  meas tran vgb_pre    find vgb_offset    at=$&t_pre
  meas tran mirror_pre find mirror_offset at=$&t_pre
  let vgb_residual_signed_mv = vgb_pre*37e3
  let mirror_residual_signed_mv = mirror_pre*13e3
  let vgb_residual_mv = abs(vgb_residual_signed_mv)
  let mirror_residual_mv = abs(mirror_residual_signed_mv)

* ------------------------------------------------------------------ bit centres
* The host reads data at its own clock edges, which sit clock_shift from the
* bit centres.
  let expected = 0*vector(12)
  let expected[2] = 1
  let expected[4] = 1
  let expected[5] = 1
  let expected[8] = 1
  let expected[9] = 1
  let errors = 0
  let lowest_one = 1
  let highest_zero = -1
  let first_one = 0
  let first_one_span = 0
  let idle_zero = -1
  let last_one = 0
  set decoded = ""
  let k = 0
  while k lt 12
    let t_centre = tp + (k + 0.5)*10u + v(p_shift)[0]
    meas tran level  find v(data) at=$&t_centre
    meas tran margin find span    at=$&t_centre
    meas tran input  find v(xrx.bb_out) at=$&t_centre
    let bit = level gt half
    set decoded = "$decoded$&bit"
    if bit ne expected[k]
      let errors = errors + 1
    end
    if k lt 2
      if margin gt idle_zero
        let idle_zero = margin
      end
    end
    if expected[k] eq 1
      if margin lt lowest_one
        let lowest_one = margin
      end
      if k eq 2
        let first_one = input
        let first_one_span = margin
      end
      let last_one = input
    else
      if margin gt highest_zero
        let highest_zero = margin
      end
    end
    let k = k + 1
  end

* ------------------------------------------------------------------ latency
* Each carrier edge of the pattern against the data edge that follows it
* within a bit. A missing data edge counts as a whole bit, and any edge of
* data beyond the pattern's three rises and three falls is stray.
  let edge_times = vector(6)
  let edge_times[0] = 20u
  let edge_times[1] = 30u
  let edge_times[2] = 40u
  let edge_times[3] = 60u
  let edge_times[4] = 80u
  let edge_times[5] = 100u
  let edge_rises = 0*vector(6) + 1
  let edge_rises[1] = 0
  let edge_rises[3] = 0
  let edge_rises[5] = 0
  let latency_rise = 0
  let latency_fall = 0
  let k = 0
  while k lt 6
    let t_edge = tp + edge_times[k]
    let t_bit = t_edge + 10u
    let t_data = -1
    if edge_rises[k] eq 1
      meas tran t_data when v(data)=$&half rise=1 from=$&t_edge to=$&t_bit
    else
      meas tran t_data when v(data)=$&half fall=1 from=$&t_edge to=$&t_bit
    end
    let delay = 10u
    if t_data gt 0
      let delay = t_data - t_edge
    end
    if edge_rises[k] eq 1
      if delay gt latency_rise
        let latency_rise = delay
      end
    else
      if delay gt latency_fall
        let latency_fall = delay
      end
    end
    let k = k + 1
  end
  let t_window0 = tp
  let t_window1 = tp + 125u
  let stray_edges = 0
  let n = 4
  while n le 8
    let t_data = -1
    meas tran t_data when v(data)=$&half rise=$&n from=$&t_window0 to=$&t_window1
    if t_data gt 0
      let stray_edges = stray_edges + 1
    end
    let t_data = -1
    meas tran t_data when v(data)=$&half fall=$&n from=$&t_window0 to=$&t_window1
    if t_data gt 0
      let stray_edges = stray_edges + 1
    end
    let n = n + 1
  end
  let latency_rise_us = latency_rise*1e6
  let latency_fall_us = latency_fall*1e6
  let latency_us = latency_rise_us
  if latency_fall_us gt latency_us
    let latency_us = latency_fall_us
  end

* ------------------------------------------------------------------ trip points
* The noise margins of these trips are worked out by benches/rxnoise.py
* after the run. Each trip is read at the data edge on a slow carrier ramp, so it is high
* on the way up and low on the way down by the ramp's slope times the
* comparator delay. The slope at each edge is printed. With hysteresis off
* the two are one trip point, and their mean cancels the delay.
  let t_ramp0 = tp + 130u + v(p_ramp)[0]
  let t_peak  = tp + 250u + v(p_ramp)[0]
  let t_ramp1 = tp + 370u + v(p_ramp)[0]
  let t_up = -1
  let t_down = -1
  meas tran t_up   when v(data)=$&half rise=1 from=$&t_ramp0 to=$&t_peak
  meas tran t_down when v(data)=$&half fall=1 from=$&t_peak  to=$&t_ramp1
  let tripped = (t_up gt 0) and (t_down gt 0)
  if tripped
    meas tran upper_trip find span at=$&t_up
    meas tran lower_trip find span at=$&t_down
    let t_up0 = t_up - 1u
    let t_down0 = t_down - 1u
    meas tran before_up   find span at=$&t_up0
    meas tran before_down find span at=$&t_down0
    let slope_up = upper_trip - before_up
    let slope_down = lower_trip - before_down
    if hysteresis_on eq 0
      let upper_trip = (upper_trip + lower_trip)/2
      let lower_trip = upper_trip
    end
    let upper_trip_mv = upper_trip*1000
    let lower_trip_mv = lower_trip*1000
    let slope_up_mv_us = slope_up*1000
    let slope_down_mv_us = slope_down*1000
  else
    echo "decode: no trip found on the carrier ramp"
  end

* ------------------------------------------------------------------ supply
  let t_rx0 = tp
  let t_rx1 = tp + 120u
  meas tran idd avg i(vdd) from=$&t_rx0 to=$&t_rx1

  let idd_ua = -idd*1e6
  let lowest_one_mv = lowest_one*1000
  let highest_zero_mv = highest_zero*1000
  let droop_mv = (first_one - last_one)*1000
  let search_ms = (t_done - t_start)*1000
  echo "bit_errors = $&errors"
  echo "idd_ua = $&idd_ua"
  echo "cal_step_mv = $&cal_step"
  echo "release_step_mv = $&release_step_mv"
  echo "release_step_signed_mv = $&release_step_signed_mv"
  echo "vgb_residual_mv = $&vgb_residual_mv"
  echo "vgb_residual_signed_mv = $&vgb_residual_signed_mv"
  echo "mirror_residual_mv = $&mirror_residual_mv"
  echo "mirror_residual_signed_mv = $&mirror_residual_signed_mv"
  echo "lowest_one_mv = $&lowest_one_mv"
  echo "highest_zero_mv = $&highest_zero_mv"
  echo "droop_mv = $&droop_mv"
  let idle_zero_mv = idle_zero*1000
  let first_one_mv = first_one_span*1000
  echo "idle_zero_mv = $&idle_zero_mv"
  echo "first_one_mv = $&first_one_mv"
  echo "latency_rise_us = $&latency_rise_us"
  echo "latency_fall_us = $&latency_fall_us"
  echo "latency_us = $&latency_us"
  echo "stray_edges = $&stray_edges"
  echo "search_ms = $&search_ms"
  echo "thr_code = $&thr_code_used"
  if tripped
    echo "upper_trip_mv = $&upper_trip_mv"
    echo "lower_trip_mv = $&lower_trip_mv"
    echo "trip_slopes_mv_per_us = $&slope_up_mv_us $&slope_down_mv_us"
  end
  echo "decoded bits $decoded, sent 001011001100"
  let window = time ge (tp - 10u)
  let comparator_input = span*window
  let data_level = v(data)*window
  wrdata chain_wave.txt comparator_input data_level window
else
  echo "decode: the search had not ended two bits before the pattern"
end
.endc
