* rxsigma : receive-state noise at a threshold code, for the model records
* ==============================================================================
* rxsigma.sp : threshold code for the receive-state .noise of rxnoise.py
* ==============================================================================
* The .noise runs are those of benches/rxnoise.py, which reads the code from
* this run's log. Its figure is the sigma of the chain's margins.
.param thr_code = {code}
.include cells/rx_analog.spice

* ------------------------------------------------------------------ receiver at rest
Vdd   vdd   0 {vdd}
Ibias ibias 0 100n
Vlow  low   0 0
Vcode code_level 0 {thr_code}
Rcode code_level 0 1meg
Xrx   vdd 0 low ibias low low low low low low low low low low low low data
+     low low low low low low low low low rx_analog
Cdata data 0 5f

.control
op
let thr_code = v(code_level)
echo "thr_code = $&thr_code"
.endc
.end
