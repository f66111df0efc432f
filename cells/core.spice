* ==============================================================================
* core.spice : OTA, comparator and trim DAC, drawn as one
* ==============================================================================
.include ota.spice
.include comparator.spice
.include trim_dac.spice

.subckt core vdd vss vref inm bb_out vthr trim4 trim3 trim2 trim1 trim0 cal hyst_en settle_cc data
+ ib_ota ib_cmp ib_dac
Xota vdd vss vref inm bb_out ib_ota settle_cc ota
Xcmp vdd vss bb_out vthr data hyst_en cal pre_p pre_n ib_cmp comparator
Xdac vdd vss pre_p pre_n trim4 trim3 trim2 trim1 trim0 cal ib_dac trim_dac
.ends core
