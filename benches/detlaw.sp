* detlaw: envelope detector law with the baseband as load
* ==============================================================================
* detlaw.sp : detector step against the exponential law
* ==============================================================================
.include cells/rx_analog.spice

.param carrier = 0.030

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

* ------------------------------------------------------------------ carrier burst
* Burst from 5 us with 20 ns edges, behind the 1 kOhm source
Venv    envelope 0      pwl(0 0 5u 0 5.02u 1 40u 1)
Brf     rf_src  0       v = {carrier} * v(envelope) * sin(2 * pi * 13.56e6 * time)
Rsrc    rf_src  rf_in   1k

* ------------------------------------------------------------------ receiver
Xrx     vdd 0 rf_in ibias thr1 thr0 hyst_en cal trim4 trim3 trim2 trim1 trim0 settle settle settle data
+       lvl_off lvl_off lvl_off lvl_off lvl_off lvl_off lvl_off lvl_off lvl_off
+       rx_analog
Cdata   data    0       5f

* pin-set mode, every level switch open
Rlvl    low     lvl_off 100

* ------------------------------------------------------------------ kappa replicas
* Two copies of the follower, well on source. The first sits at the
* follower's gate, source and drain voltages and gives its current. The
* second takes the bench currents I and 2 I, centred on that current.
Vkgate  kgate   0       0.3
Vksource ksource 0      1.1
Xsense  0 kgate ksource ksource sky130_fd_pr__pfet_01v8 w=10 l=1
+       ad=2.9 as=2.9 pd=20.58 ps=20.58
Ikappa  0       replica 0.5u
Xreplica 0 0 replica replica sky130_fd_pr__pfet_01v8 w=10 l=1
+       ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set num_threads=1

* bench temperature
if $?temp
  let celsius = $temp
else
  let celsius = 27
end
let ut = 1.380649e-23 * (celsius + 273.15) / 1.602176634e-19
set ut_value = "$&ut"

* follower operating point
save xrx.det_out xrx.xdet.gate replica vksource#branch
op
let gate_dc = v(xrx.xdet.gate)
let det_dc = v(xrx.det_out)
set gate_dc = "$&gate_dc"
set det_dc = "$&det_dc"

* follower current from the first copy
alter Vkgate dc = $gate_dc
alter Vksource dc = $det_dc
op
let follower_current = -i(Vksource)
set follower_current = "$&follower_current"

* kappa from I and 2 I
let kappa = 0
if $follower_current > 0
  let low = $follower_current / sqrt(2)
  let stop = 2.0001 * low
  set low = "$&low"
  set stop = "$&stop"
  dc Ikappa $low $stop $low
  let delta_vsg = v(replica)[1] - v(replica)[0]
  if delta_vsg > 0
    let kappa = $ut_value * ln(2) / delta_vsg
  end
end
set kappa_value = "$&kappa"

* measurement windows in whole carrier periods
let period = 1 / 13.56e6
let base_from = 5u - 40 * period
let late_from = 27u - 68 * period
set base_from = "$&base_from"
set late_from = "$&late_from"

* ------------------------------------------------------------------ 30 mV and 15 mV
set valid = 1
foreach amplitude 30 15
  alterparam carrier = {$amplitude * 1e-3}
  reset
  tran 1n 27u 0 1n

  * a failed measure keeps the sentinel
  let det_base = -1
  let det_late = -1
  let gate_avg = -1
  let gate_rms = -1
  meas tran det_base avg v(xrx.det_out)   from=$base_from to=5u
  meas tran det_late avg v(xrx.det_out)   from=$late_from to=27u
  meas tran gate_avg avg v(xrx.xdet.gate) from=$late_from to=27u
  meas tran gate_rms rms v(xrx.xdet.gate) from=$late_from to=27u
  let gate_var = gate_rms^2 - gate_avg^2
  if det_base < 0 | det_late < 0 | gate_rms < 0 | gate_var <= 0
    set valid = 0
    echo "detlaw: measurement failed at $amplitude mV"
  else
    let ut = $ut_value
    let kappa = $kappa_value
    let step = det_base - det_late
    let gate = sqrt(2 * gate_var)
    let x = kappa * gate / ut
    let law = ut / kappa * ln(1 + x^2/4 + x^4/64 + x^6/2304 + x^8/147456)
    let step_mv = 1000 * step
    let gate_mv = 1000 * gate
    let law_mv = 1000 * law
    set step$amplitude = "$&step_mv"
    set gate$amplitude = "$&gate_mv"
    set law$amplitude = "$&law_mv"
  end
end

* ------------------------------------------------------------------ figures
if $valid = 1 & $kappa_value > 0
  let step30 = $step30
  let step15 = $step15
  let law30 = $law30
  let law15 = $law15
  let hold_pct = 100 * step30 / law30
  let hold15_pct = 100 * step15 / law15
  let error30 = abs(step30 / law30 - 1) * 100
  let error15 = abs(step15 / law15 - 1) * 100
  let step_error_pct = (error30 + error15 + abs(error30 - error15)) / 2
  echo "step30_mv = $step30"
  echo "step15_mv = $step15"
  echo "gate30_mv = $gate30"
  echo "gate15_mv = $gate15"
  echo "law30_mv = $law30"
  echo "law15_mv = $law15"
  echo "kappa = $kappa_value"
  let follower_ua = 1e6 * $follower_current
  echo "follower_ua = $&follower_ua"
  echo "hold_pct = $&hold_pct"
  echo "hold15_pct = $&hold15_pct"
  echo "step_error_pct = $&step_error_pct"
else
  echo "detlaw: no figures, a measurement failed"
end
.endc

.end
