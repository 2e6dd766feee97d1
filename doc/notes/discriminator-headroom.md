# Discriminator: input pair out of saturation at ff_hot

The first cut had load mirror devices of w=4u l=4u. In a scratch run with the bias block at ff_hot and vsh held at 0.13 V, the load gate (d1) sat at 0.40 V and the tail at 0.48 V, so the vsh input device had only 80 mV across it and was close to triode. The cause is the load's gate-source voltage of about 0.4 V at a W/L of 1 and 6 uA, which is too high under a PMOS pair whose inputs sit near 0.15 V.

The loads were changed to w=8u l=2u, which runs them in weak inversion at a lower gate-source voltage. Their share of the offset stays below 1 mV sigma because of the larger area.
