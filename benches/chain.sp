* chain : trim search then the wake pattern through the front end
* ==============================================================================
* chain.sp : trim search, then the wake pattern, decoded at bit centres
* ==============================================================================
.include cells/rx_analog.spice
.include benches/host.inc
.include benches/chain.inc
.include benches/decode.inc

* carrier: two idle bits, 1011 0011, two idle bits
Venv env 0 pwl(0 0 {tp+20u} 0 {tp+20.02u} 1 {tp+30u} 1 {tp+30.02u} 0
+ {tp+40u} 0 {tp+40.02u} 1 {tp+60u} 1 {tp+60.02u} 0
+ {tp+80u} 0 {tp+80.02u} 1 {tp+100u} 1 {tp+100.02u} 0)
.end
