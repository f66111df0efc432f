* ==============================================================================
* burst.inc : transient of the carrier burst, waveforms to wave.txt
* ==============================================================================
* Needs t_stop. The step is held to 1 ns for the 13.56 MHz carrier.
.tran 1n {t_stop} 0 1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xrx.det_out xrx.xdet.gate xrx.bb_out xrx.vref data
run
wrdata wave.txt xrx.det_out xrx.xdet.gate xrx.bb_out xrx.vref data
.endc
