==============================================
Pseudo-resistor current at 200 mV, attempt 3
==============================================

The Cf switch's wells on bb_out, with the pfet sharing its inm diffusion
with the pseudo-resistor: drift 0.13 mV at ff_hot and 0.016 mV at tt, but
13.3 pA at 200 mV at ff_hot from the nfet's junction while bb_out is above
inm. This placement is kept, and 13.3 pA is the best figure
(doc/failures.rst 5.3).
