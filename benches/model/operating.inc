* ==============================================================================
* operating.inc : receive-state operating point and follower kappa
* ==============================================================================
* Two copies of the follower, well on source, as in detlaw. The first sits
* at the follower's gate, source and drain voltages and gives its current.
* The second takes currents a factor of 2 apart about it, and the step of
* its Vsg gives kappa = UT ln 2 / dVsg.
Vkgate   kgate   0      0.3
Vksource ksource 0      1.1
Xsense   0 kgate ksource ksource sky130_fd_pr__pfet_01v8 w=10 l=1
+        ad=2.9 as=2.9 pd=20.58 ps=20.58
Ikappa   0       replica 0.5u
Xreplica 0 0 replica replica sky130_fd_pr__pfet_01v8 w=10 l=1
+        ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set num_threads=1
save xrx.det_out xrx.xdet.gate xrx.bb_out xrx.inm xrx.vref replica vksource#branch

* receive state
op
let gate_dc_v = v(xrx.xdet.gate)
let det_dc_v = v(xrx.det_out)
let bb_dc_v = v(xrx.bb_out)
let inm_dc_v = v(xrx.inm)
let vref_v = v(xrx.vref)
echo "gate_dc_v = $&gate_dc_v"
echo "det_dc_v = $&det_dc_v"
echo "bb_dc_v = $&bb_dc_v"
echo "inm_dc_v = $&inm_dc_v"
echo "vref_v = $&vref_v"

* follower current at that point
alter Vkgate dc = $&gate_dc_v
alter Vksource dc = $&det_dc_v
op
let follower_a = -i(Vksource)
echo "follower_a = $&follower_a"

* Vsg at I / sqrt(2) and sqrt(2) I about the follower current
if follower_a > 0
  let low = follower_a / sqrt(2)
  let stop = 2.0001 * low
  dc Ikappa $&low $&stop $&low
  let delta_vsg_v = v(replica)[1] - v(replica)[0]
  echo "delta_vsg_v = $&delta_vsg_v"
end
.endc
