# Discriminator: trim step across the corners

The first cut mirrored every DAC unit from vbp, so the unit current was a fixed fraction of the pair current. The discriminator bench gave an LSB of 2.10 mV at tt, 1.79 mV at ss_cold and 2.57 mV at ff_hot, and the trim range at ss_cold shrank to +/-27.7 mV. A transient operating point of the cell with the bias block showed why. The ratio of unit current to tail current held within 2 % over the corners, but the pair's gm/Id fell from 11.1 to 7.9 per volt between ss_cold and ff_hot. The core current is roughly PTAT over rppd and the pair sits in moderate inversion, so the unit current divided by the pair's gm went from 0.88 mV to 1.26 mV.

The DAC and hysteresis sources now mirror a local diode that carries the Vgs of a unit NMOS across an rppd resistor (0.56 uA at tt) plus a PTAT share from one vbn device (0.44 uA at tt). The Vgs/R part rises slightly at ss_cold and falls at ff_hot, and the PTAT share pulls the other way. With the share drawn at w = 0.6 um the ratio of unit current to gm was flat at ss_cold but 6 % high at ff_hot. At w = 0.45 um it was flat at ss_cold and 5 % high at ff_hot, and w = 0.4 um was kept.

| Run | LSB (mV) | Range, 31 codes (mV) | Hysteresis (mV) |
|---|---|---|---|
| tt | 2.10 | +/-32.5 | 3.49 |
| ss_cold | 2.12 | +/-32.8 | 3.55 |
| ff_hot | 2.19 | +/-34.0 | 3.58 |
| seeds 1 to 20 at tt (19 ran) | 1.89 to 2.26 | | 3.23 to 3.73 |

The step holds within +1 % and +5 % of tt at the two corners. It sits about 5 % above the 2 mV target at tt, which keeps the range above +/-31 mV at every corner at the cost of a half-LSB residue of 1.05 mV instead of 1 mV. The local reference adds 1.5 uA, and the idle current at tt is now 14.1 uA.
