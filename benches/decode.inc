* ==============================================================================
* decode.inc : bit-centre decoding, margins and supply of a chain run
* ==============================================================================
* Needs v(data), v(done), v(vdd), i(vdd), the nodes bb_out and vthr of the
* instance xrx, and the pattern start and search start on p_tp and p_start.
.control
save v(data) v(xrx.bb_out) v(xrx.vthr) v(done) v(p_tp) v(p_start) v(vdd) i(vdd)
run
let half = v(vdd)[0]/2
let tp = v(p_tp)[0]
let t_start = v(p_start)[0]

* ------------------------------------------------------------------ search
meas tran t_done when v(done)=$&half rise=1
let ready = t_done lt (tp - 20u)
if ready
  let t_before = t_start - 1u
  let t_after  = t_done + 10u
  meas tran bb_before find v(xrx.bb_out) at=$&t_before
  meas tran bb_after  find v(xrx.bb_out) at=$&t_after
  let cal_step = abs(bb_after - bb_before)*1000

* ------------------------------------------------------------------ bit centres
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
  let last_one = 0
  set decoded = ""
  let k = 0
  while k lt 12
    let t_centre = tp + (k + 0.5)*10u
    meas tran level find v(data) at=$&t_centre
    meas tran input find v(xrx.bb_out) at=$&t_centre
    meas tran thr   find v(xrx.vthr)   at=$&t_centre
    let bit = level gt half
    set decoded = "$decoded$&bit"
    if bit ne expected[k]
      let errors = errors + 1
    end
    let margin = input - thr
    if expected[k] eq 1
      if margin lt lowest_one
        let lowest_one = margin
      end
      if k eq 2
        let first_one = input
      end
      let last_one = input
    else
      if margin gt highest_zero
        let highest_zero = margin
      end
    end
    let k = k + 1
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
  echo "lowest_one_mv = $&lowest_one_mv"
  echo "highest_zero_mv = $&highest_zero_mv"
  echo "droop_mv = $&droop_mv"
  echo "search_ms = $&search_ms"
  echo "decoded bits $decoded, sent 001011001100"
  let window = time ge (tp - 10u)
  let comparator_input = (v(xrx.bb_out) - v(xrx.vthr))*window
  let data_level = v(data)*window
  wrdata chain_wave.txt comparator_input data_level window
else
  echo "chain: the search had not ended two bits before the pattern"
end
.endc
