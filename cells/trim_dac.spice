* ==============================================================================
* trim_dac.spice : 5-bit segmented offset-trim current DAC
* ==============================================================================
.subckt trim_dac vdd vss pre_p pre_n trim4 trim3 trim2 trim1 trim0 cal ib

* ------------------------------------------------------------------------------
* Reference diode
* ------------------------------------------------------------------------------
* 8 units on the 36 nA of ib, so one unit carries I_u = 4.5 nA
Xref1   ib     ib     vss    vss    sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xref2   ib     ib     vss    vss    sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xref3   ib     ib     vss    vss    sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xref4   ib     ib     vss    vss    sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xref5   ib     ib     vss    vss    sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xref6   ib     ib     vss    vss    sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xref7   ib     ib     vss    vss    sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xref8   ib     ib     vss    vss    sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98

* ------------------------------------------------------------------------------
* Unit sinks
* ------------------------------------------------------------------------------
* 24 um2 a unit for matching at the mid-scale carry. Units are separate
* instances so that each draws its own mismatch.
* bit 0, 1 unit
Xc0u1   c0     ib     vss    vss    sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98

* bit 1, 2 units
Xc1u1   c1     ib     vss    vss    sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xc1u2   c1     ib     vss    vss    sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98

* bit 2, 4 units
Xc2u1   c2     ib     vss    vss    sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xc2u2   c2     ib     vss    vss    sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xc2u3   c2     ib     vss    vss    sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xc2u4   c2     ib     vss    vss    sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98

* unary cell 1, 8 units
Xcu1u1  cu1    ib     vss    vss    sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xcu1u2  cu1    ib     vss    vss    sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xcu1u3  cu1    ib     vss    vss    sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xcu1u4  cu1    ib     vss    vss    sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xcu1u5  cu1    ib     vss    vss    sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xcu1u6  cu1    ib     vss    vss    sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xcu1u7  cu1    ib     vss    vss    sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xcu1u8  cu1    ib     vss    vss    sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98

* unary cell 2, 8 units
Xcu2u1  cu2    ib     vss    vss    sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xcu2u2  cu2    ib     vss    vss    sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xcu2u3  cu2    ib     vss    vss    sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xcu2u4  cu2    ib     vss    vss    sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xcu2u5  cu2    ib     vss    vss    sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xcu2u6  cu2    ib     vss    vss    sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xcu2u7  cu2    ib     vss    vss    sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xcu2u8  cu2    ib     vss    vss    sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98

* unary cell 3, 8 units
Xcu3u1  cu3    ib     vss    vss    sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xcu3u2  cu3    ib     vss    vss    sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xcu3u3  cu3    ib     vss    vss    sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xcu3u4  cu3    ib     vss    vss    sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xcu3u5  cu3    ib     vss    vss    sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xcu3u6  cu3    ib     vss    vss    sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xcu3u7  cu3    ib     vss    vss    sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xcu3u8  cu3    ib     vss    vss    sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98

* rounding cell, two units in series for I_u/2
Xcru1   crm    ib     vss    vss    sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xcru2   cr     ib     crm    vss    sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98

* ------------------------------------------------------------------------------
* Steering switches
* ------------------------------------------------------------------------------
* A cell on pre_p raises the trip point, so a higher code raises it.
Xc0p    pre_p  trim0  c0     vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xc0n    pre_n  trim0b c0     vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xc1p    pre_p  trim1  c1     vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xc1n    pre_n  trim1b c1     vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xc2p    pre_p  trim2  c2     vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xc2n    pre_n  trim2b c2     vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xcu1p   pre_p  u1     cu1    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xcu1n   pre_n  u1b    cu1    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xcu2p   pre_p  trim4  cu2    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xcu2n   pre_n  trim4b cu2    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xcu3p   pre_p  u3     cu3    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xcu3n   pre_n  u3b    cu3    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* The search keeps a bit while the comparator reads 1, so it ends on the
* highest code whose trip lies below the input, up to one step low. The
* rounding cell therefore moves to pre_n in cal, which lowers the trip by
* half a step, and returns to pre_p after cal, so the held code trips within
* half a step of the null.
Xcrp    pre_p  cal_b  cr     vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xcrn    pre_n  cal    cr     vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Decode
* ------------------------------------------------------------------------------
* complements
Xtrim0p trim0b trim0  vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xtrim0n trim0b trim0  vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtrim1p trim1b trim1  vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xtrim1n trim1b trim1  vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtrim2p trim2b trim2  vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xtrim2n trim2b trim2  vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtrim4p trim4b trim4  vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xtrim4n trim4b trim4  vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xcalp   cal_b  cal    vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xcaln   cal_b  cal    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* u1 = trim4 or trim3
Xo1p1   o1m    trim4  vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xo1p2   u1b    trim3  o1m    vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xo1n1   u1b    trim4  vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xo1n2   u1b    trim3  vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xo1ip   u1     u1b    vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xo1in   u1     u1b    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* u3 = trim4 and trim3
Xa3p1   u3b    trim4  vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xa3p2   u3b    trim3  vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xa3n1   u3b    trim4  a3m    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xa3n2   a3m    trim3  vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xa3ip   u3     u3b    vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xa3in   u3     u3b    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire estimates
Cw_c0   c0     vss    1f
Cw_c1   c1     vss    1f
Cw_c2   c2     vss    1f
Cw_cu1  cu1    vss    1f
Cw_cu2  cu2    vss    1f
Cw_cu3  cu3    vss    1f
Cw_cr   cr     vss    1f
.ends trim_dac
