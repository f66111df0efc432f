==============================================
Pseudo-resistor current at 200 mV, attempt 1
==============================================

The Cf switch's wells on bb_out, each device with its own inm diffusion:
18.7 pA at 200 mV at ff_hot (pseudor) against 10 pA, since the pfet's inm
junction conducts beside the pseudo-resistor's when inm is above bb_out and
the nfet's when it is below (doc/failures.rst 5.3).
