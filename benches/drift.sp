* drift : bb_out for 50 ms after the Cf release, no carrier
* ==============================================================================
* drift.sp : baseline drift after the settle sequence
* ==============================================================================
* The supply step and sequence of chain, then 50 ms without carrier. Each figure is bb_out
* against vref, taken from 100 us after done, when the release edges have
* settled.
.param t_ramp  = 1u
.param v_start = 0
.param t_rst   = 500u
.param t_start = 510u
.param t_again = 1
.param t_lead  = 0
.param ramp_delay = 0
.param clock_shift = 0
.param adapt   = 0
.param rf_peak = 0
.include cells/rx_analog.spice
.include benches/chain.inc

* The clock stops at tp, two bits after done, since trim_sar only holds its
* outputs from then on and each clock edge restarts the time step.
.param clock_pulses = {floor(tp/10u + 0.5)}
.include benches/host.inc
.include benches/front.inc
.tran 500n {tp + 50.2m} 0 5u uic
Venv env 0 0

.control
save v(done) v(vdd) v(xrx.bb_out) v(xrx.vref) v(p_start)
run
let last = length(v(vdd)) - 1
let half = v(vdd)[last]/2
let baseline = v(xrx.bb_out) - v(xrx.vref)
let t_done = -1
meas tran t_done when v(done)=$&half rise=1
if t_done gt 0
  let t_ref = t_done + 100u
  let t_1ms = t_ref + 1m
  let t_10ms = t_ref + 10m
  let t_50ms = t_ref + 50m
  meas tran bb_ref   find baseline at=$&t_ref
  meas tran bb_1ms   find baseline at=$&t_1ms
  meas tran bb_10ms  find baseline at=$&t_10ms
  meas tran bb_50ms  find baseline at=$&t_50ms
  meas tran bb_top   max baseline from=$&t_ref to=$&t_50ms
  meas tran bb_bottom min baseline from=$&t_ref to=$&t_50ms
  let drift_1ms_mv  = (bb_1ms - bb_ref)*1000
  let drift_10ms_mv = (bb_10ms - bb_ref)*1000
  let drift_50ms_mv = (bb_50ms - bb_ref)*1000
  let drift_mv = abs(bb_top - bb_ref)*1000
  if abs(bb_bottom - bb_ref)*1000 gt drift_mv
    let drift_mv = abs(bb_bottom - bb_ref)*1000
  end
  let baseline_mv = bb_ref*1000
  echo "baseline_mv = $&baseline_mv"
  echo "drift_1ms_mv = $&drift_1ms_mv"
  echo "drift_10ms_mv = $&drift_10ms_mv"
  echo "drift_50ms_mv = $&drift_50ms_mv"
  echo "drift_mv = $&drift_mv"
else
  echo "drift: done never rose"
end
.endc
.end
