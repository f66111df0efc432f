===========================================
Noise at the comparator input, attempt 1
===========================================

Load degeneration of 300 kOhm in the OTA's load mirror cut the OTA's share
of the noise at the comparator input from 2.27 to 1.86 mV rms at tt (bbnoise,
.noise estimate, first cut) and cost 2.4 degrees of phase margin, so it was
not kept. The total stayed above the 2.0 mV row (doc/failures.rst 2.6).
