==============================================
Pseudo-resistor current at 200 mV, attempt 2
==============================================

The Cf switch's wells on vref, which inm follows within the OTA's offset:
9.3 pA at ff_hot, but the inm junctions then conduct to vref about three
times as well as the pseudo-resistor's own junction conducts to bb_out near
zero bias. bb_out moved 1.02 mV in 50 ms at ff_hot (drift) against the
0.3 mV row, and the receive-state operating point sat 3.7 mV from inm at tt
and ss_cold (doc/failures.rst 5.3).
