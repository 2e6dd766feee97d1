# Flat bias block, not adopted

A bias block with the reference string on a temperature-compensated current, a PTAT tap for the supply detector and a low-supply hold of bias_ok was built and run (see the notes on the flat reference, the Ir spread, the CSA ceiling and the CSA power-up). It made vout_ref 0.529 to 0.572 V over the project and crossing corners, mended recovery at ff, 70 C, 1.08 V together with a weaker high clamp, and held bias_ok low through the 0.54 to 0.7 V band of a slow ramp.

It is not in the tree, for two reasons seen in runs of the whole front end (schematic unless stated):

- The CSA power-up bench settled at 57.6 us at ff_hot and 57.0 us at ff, 70 C, 1.08 V, against 18.5 us with the bias in the tree, because the replica loop rails at the release of the start phase.
- The recovery bench at ss_cold with the extracted core and the first transient-start step of 100 ns lost its operating point with this bias and not with the bias in the tree.

The channel bench at ff_hot printed a baseline drift of 12.2 mV with this bias (extracted core), but the bias in the tree gives 11.9 mV there too (CI run, schematic), so the drift is not a reason against it; it comes from the peak resets.

The bias in the tree keeps its PTAT vout_ref, the Ir spread of 80 to 129 pA over the crossings, and the bias_ok pulse at low supply; each is listed in signoff/pending.
