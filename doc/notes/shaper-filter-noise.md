# Shaper: filter resistor noise above its share at C2 = 0.2 pF

A nodal noise calculation of the MFB network with an ideal OTA (in numpy, not an ngspice .noise run) gave about 43 e- from R1, R2 and R3 at C2 = 0.2 pF, C1 = 16 C2 and Q = 0.58. That is above the 30 e- share for the filter resistors and OTA. R3 dominates because its noise reaches vsh with the noise gain of nine, as OTA input noise does. At C2 = 0.4 pF the three resistors give about 31 e-, so C2 is 0.4 pF and C1 is 6.4 pF.

The vref2 divider adds noise of the same kind. Its noise reaches vsh with a gain of nine down to DC, so only its capacitor sets the total (kT/C). With 10 pF the estimate is 15 e-. The filter OTA at 10 uA of tail current adds about 15 e- more. The filter share is then about 37 e- against 30, and the channel total about 70 e- against 120. The noise bench has to confirm these figures with the real devices.
