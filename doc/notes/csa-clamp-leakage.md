# CSA start-up clamp carrying the leakage at ff_hot

The out-of-regulation state at ff_hot (rest output 0.45 V, ir near vout_ref, vgf at the top of the amplifier range) was caused by the start-up clamp XMk. It was an NMOS from in to out with its gate on in. At ff_hot its subthreshold current with the gate at the source voltage is about 100 pA, so the clamp carried the detector leakage in place of XMf. The output fell until XMf was off and the twenty XMz copies carried 2 to 5 pA each, so the shaper input rest current was about 0.1 nA instead of 2 nA.

XMk has been removed. A start-up path is now XMu, a PMOS from out to in with its gate on vbp, which conducts only when the output is within a saturation voltage of vdd. The amplifier load diode XMal is now 0.5 um by 8 um, so that vgr can reach the 0.59 V that XMr needs at ff_hot. The csa bench at ff_hot now rests with the output at 0.65 V, ir at 0.50 V (vcm 0.43 V) and 1.06 nA into iz.
