===========================================
Noise at the comparator input, attempt 3
===========================================

The input pair scaled at constant W/L to W=4.2 L=4.2 (twice the area) put
the non-dominant pole at 1.81 GBW at ff_hot, and at W=6 L=6 at 1.14 GBW
(otaol, ff_hot), against the specification's 2.2 GBW. The pair stays at
W=3 L=3, and the best figure is 2.63 mV rms at tt against 2.0 mV
(bbnoise, .noise estimate; doc/failures.rst 2.8).
