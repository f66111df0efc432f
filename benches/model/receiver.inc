* ==============================================================================
* receiver.inc : whole receiver in its receive state, carrier burst
* ==============================================================================
* Needs the parameters amplitude (carrier peak at the source, V), t_on,
* carrier_hz and cal_on (0 or 1). Trim 16, threshold code 2, hysteresis on
* and every settle pin low, so with cal_on = 0 the operating point is the
* receive state, as in detlaw. cal_on = 1 closes the cal short on rf_in.

* ------------------------------------------------------------------ supply and pins
Vdd     vdd     0       {vdd}
Ibias   ibias   0       100n
Vhigh   high    0       {vdd}
Vlow    low     0       0
Rthr1   high    thr1    100
Rthr0   low     thr0    100
Rhyst   high    hyst_en 100
Vcal    cal_s   0       {cal_on * vdd}
Rcal    cal_s   cal     100
Rsettle low     settle  100
Rtrim4  high    trim4   100
Rtrim3  low     trim3   100
Rtrim2  low     trim2   100
Rtrim1  low     trim1   100
Rtrim0  low     trim0   100

* ------------------------------------------------------------------ carrier
* switched on at t_on with a 20 ns edge, behind the 1 kOhm source
Venv    envelope 0      pwl(0 0 {t_on} 0 {t_on + 20n} 1)
Brf     rf_src  0       v = {amplitude} * v(envelope) * sin(2 * pi * {carrier_hz} * time)
Rsrc    rf_src  rf_in   1k

* ------------------------------------------------------------------ receiver
Xrx     vdd 0 rf_in ibias thr1 thr0 hyst_en cal trim4 trim3 trim2 trim1 trim0 settle settle settle data
+       lvl_off lvl_off lvl_off lvl_off lvl_off lvl_off lvl_off lvl_off lvl_off
+       rx_analog
Cdata   data    0       5f

* pin-set mode, every level switch open
Rlvl    low     lvl_off 100
