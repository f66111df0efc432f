* carrierseq : carrier on through the whole search and the Cf release
* ==============================================================================
* carrierseq.sp : steady carrier from power-up to past done, then the pattern
* ==============================================================================
* As chainon, from the operating point at tt, but the 30 mV carrier stays on
* through the settle sequence, the search, the 20 clocks between cal falling
* and the Cf release, and done, and stops at tp, two idle bits before the
* pattern of chain.
.param t_ramp  = 1u
.param v_start = {vdd}
.param t_rst   = 20u
.param t_start = 30u
.param t_again = 1
.param clock_pulses = 0
.param t_lead  = 0
.param ramp_delay = 0
.param ramp_top   = 1
.param clock_shift  = 0
.param adapt        = 0
.param rf_peak = 0.030
.include cells/rx_analog.spice
.include benches/host.inc
.include benches/chain.inc
.include benches/front.inc

* trim code at the end, beside what decode.inc keeps
.control
save v(sar_trim4) v(sar_trim3) v(sar_trim2) v(sar_trim1) v(sar_trim0)
.endc
.include benches/decode.inc
.tran 500n {t_stop}

Vpre env pat pwl(0 1 {tp} 1 {tp+20n} 0)
.include benches/pattern.inc

* ------------------------------------------------------------------ after the release
* bb_out against vref with the carrier still on, 10 us after the release,
* and with it off, 15 us after tp, in the idle bits before the pattern
.control
let t_on_after  = t_rel + 10u
let t_off_after = tp + 15u
meas tran bb_carrier_on  find baseline at=$&t_on_after
meas tran bb_carrier_off find baseline at=$&t_off_after
let bb_carrier_on_mv  = bb_carrier_on*1000
let bb_carrier_off_mv = bb_carrier_off*1000
let bb_start_mv       = bb_before*1000
echo "bb_start_mv = $&bb_start_mv"
echo "bb_carrier_on_mv = $&bb_carrier_on_mv"
echo "bb_carrier_off_mv = $&bb_carrier_off_mv"

let t_code = t_done + 10u
meas tran trim4 find v(sar_trim4) at=$&t_code
meas tran trim3 find v(sar_trim3) at=$&t_code
meas tran trim2 find v(sar_trim2) at=$&t_code
meas tran trim1 find v(sar_trim1) at=$&t_code
meas tran trim0 find v(sar_trim0) at=$&t_code
let trim_code = 16*(trim4 gt half) + 8*(trim3 gt half) + 4*(trim2 gt half) + 2*(trim1 gt half) + (trim0 gt half)
echo "trim_code = $&trim_code"
.endc
.end
