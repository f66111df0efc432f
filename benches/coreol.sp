* coreol : OTA of the core alone, open loop into 0.25 pF
* ==============================================================================
* coreol.sp : core alone, OTA gain-bandwidth from bench bias
* ==============================================================================

* ------------------------------------------------------------------ supplies
* The currents and vref stand in for the bias cell, at its nominal values.
Vdd   vdd      0        {vdd}
Iota  vdd      ib_ota   50n
Icmp  vdd      ib_cmp   50n
Idac  vdd      ib_dac   36n
Vref  vref_src 0        0.75
Rref  vref_src vref     1k
Vthr  vthr_src 0        0.772
Rthr  vthr_src vthr     1k

* ------------------------------------------------------------------ controls
* cal low, hysteresis on, settle switch open, trim 16, each through 1 kOhm
Vhigh high_src 0 {vdd}
Vlow  low_src  0 0
Rcal  low_src  cal       1k
Rset  low_src  settle    1k
Rhys  high_src hyst_en   1k
Rt4   high_src trim4     1k
Rt3   low_src  trim3     1k
Rt2   low_src  trim2     1k
Rt1   low_src  trim1     1k
Rt0   low_src  trim0     1k

* ------------------------------------------------------------------ device under test
Xcore vdd 0 vref inm out vthr trim4 trim3 trim2 trim1 trim0 cal hyst_en settle data
+     ib_ota ib_cmp ib_dac core

* The loop is closed at DC through a 1 GOhm, 1 F low-pass from the output,
* so the operating point holds the OTA's own offset and AC sees the loop open.
Rdc   out fb 1g
Cdc   fb  0  1
Vin   inm fb dc 0 ac 1

* load: 0.25 pF less the comparator input, which core already holds
CL    out  0 0.24p
Cdata data 0 5f

.control
set num_threads=1

* ------------------------------------------------------------------ DC
op
let offset_mv = (v(out) - v(vref))*1e3
echo "offset_mv = $&offset_mv"

* ------------------------------------------------------------------ AC
ac dec 50 1 1g
let gain    = -v(out)/v(inm)
let gain_db = db(gain)
let phase   = 180/pi*cph(gain)
let a0_db   = gain_db[0]
meas ac gbw_hz when gain_db=0 fall=1
meas ac phase_gbw find phase when gain_db=0 fall=1
let gbw_mhz   = gbw_hz/1e6
let pm_ol_deg = 180 + phase_gbw
echo "a0_db = $&a0_db"
echo "gbw_mhz = $&gbw_mhz"
echo "pm_ol_deg = $&pm_ol_deg"
.endc
.end
