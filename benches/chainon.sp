* chainon : carrier on from power-up, then the wake pattern
* ==============================================================================
* chainon.sp : carrier present through reset and the first search bits
* ==============================================================================
.include cells/rx_analog.spice
.include benches/host.inc
.include benches/chain.inc
.include benches/decode.inc

* A steady carrier from power-up through reset and the first 300 us of the
* search, which cal must keep off the detector, then the same pattern. A
* carrier through the whole search is too long a record for this bench.
Venv env 0 pwl(0 1 {t_start+300u} 1 {t_start+300.02u} 0
+ {tp+20u} 0 {tp+20.02u} 1 {tp+30u} 1 {tp+30.02u} 0
+ {tp+40u} 0 {tp+40.02u} 1 {tp+60u} 1 {tp+60.02u} 0
+ {tp+80u} 0 {tp+80.02u} 1 {tp+100u} 1 {tp+100.02u} 0)
.param rf_peak = 0.030
.end
