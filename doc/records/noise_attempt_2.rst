===========================================
Noise at the comparator input, attempt 2
===========================================

An input pair of W=16 L=4 (64 um2) cut the pair's flicker noise but brought
the OTA's open-loop phase margin to 27 degrees. Long loads (W=0.42 L=3,
W=1 L=4) cut their flicker only from 0.86 to 0.69 mV rms while the mirror
pole fell to 1.6 to 2.0 GBW. Neither was kept (doc/failures.rst 2.6).
