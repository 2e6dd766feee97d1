# Shaper pole stage: phase margin at ff_hot

The loops bench (schematic) gave the pole stage 50 deg at tt, 61 deg at ss_cold and 39 deg at ff_hot with a 0.6 pF Miller capacitor. At ff_hot the output stage's transconductance rises and the bcs capacitors shrink, so the unity-gain frequency moves towards the second pole set by the 6.4 pF filter input behind the 28.6 kohm resistor.

The Miller capacitor is now 0.9 pF. The loops bench gave 71.5 deg at tt, 73.8 deg at ss_cold and 65.3 deg at ff_hot (a scratch copy of the shaper with the committed csa, discriminator and peak detector of that hour). A 1.2 pF capacitor gave 74 and 72 deg but was not needed. The shaper bench at tt moved from 74.97 to 75.83 mV/fC and from 507 to 514 ns peaking, with undershoot 0.08 % and INL 0.06 % at the shaper output.
