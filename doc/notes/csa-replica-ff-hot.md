# CSA replica loop out of regulation at ff_hot

At ff_hot the csa bench (first cut and the scratch variant alike) settles with ir at 0.66 V, above vout_ref, and vgf at 0.43 to 0.44 V, the top of the replica amplifier's range, against about 0.34 V where Mr carries 100 pA. The loop is therefore not regulating: with ir above vout_ref, Mr conducts backwards into vout_ref, and some other path feeds ir with at least the 100 pA of the sink. The rest output is 0.46 V instead of 0.55 V and the shaper input rest current is 1.7 nA off. The path has not been identified. The candidates are gate tunnelling of the devices with gates on ir at 70 C, and the upper limit of the amplifier output (its NMOS diode load at 0.4 uA), which sits only 0.1 V above the final vgf at this corner. Raising that limit, so that vgf can reach vout_ref, is the first change to try.

The path was the start-up clamp XMk, which leaks about 100 pA at ff_hot. It is described, with the fix, in the note on the clamp leakage.
