* ==============================================================================
* envelope.inc : compiled model on the carrier envelope
* ==============================================================================
* Needs the card of model receiver and the parameters amplitude, t_on and
* t_stop. Pins as in receiver.inc: trim 16, threshold code 2, hysteresis
* on, cal and settle_cf low, no noise, pin-set mode with every level switch
* open.
Vdd     vdd     0       {vdd}
Vhigh   high    0       {vdd}
Vlow    low     0       0
Venv    env     0       pwl(0 0 {t_on} 0 {t_on + 20n} {amplitude})

*       vdd vss env data bb_out trim4 trim3 trim2 trim1 trim0 cal settle_cf hyst_en thr1 thr0 noise adapt track_a track_b share_a_one share_a_zero share_b_one share_b_zero copy_one clear_levels
Nrx     vdd 0   env data bb_out high  low   low   low   low   low low       high    high low  low
+       low low low low low low low low low receiver
Cdata   data    0       5f

.tran 10n {t_stop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata wave.txt bb_out data
.endc
