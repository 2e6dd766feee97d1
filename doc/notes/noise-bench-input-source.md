# Noise bench: .noise aborted

The first runs of the noise bench at tt stopped with 'Too many iterations without convergence' in the .noise analysis, although the transient and an .ac of the same circuit solved their operating point. A resistor divider alone failed the same way. The input source named in the noise command had no AC value, and ngspice then aborts the analysis with that misleading message. The bench names the baseline source, which carries `ac 1`; the input-referred figures are not used.

A `save` of one vector before the transient also left the noise analysis with nothing to write, so the bench saves all vectors again before it.

## Operating point with the extracted core

With the CSA core extracted, the transient start of the operating point (`optran 1 1 1 100n 60u 0`) stopped with 'timestep too small' in the noise bench at ss_cold, with the old and with the flat bias, and in the recovery bench at ss_cold with the flat bias. A supply ramp in the transient start (supramp 1 us) reached an operating point from which the CSA output drifted 14 mV in 10 us, and .noise there gave a false ENC of 9.8 e-; the op_drift_mv row caught it. A 1 Tohm shunt on every node worked with one bias and not with the other. A first step of 10 ns (`optran 1 1 1 10n 60u 0`) reached a settled point at tt, ss_cold and ff_hot with both biases (noise and recovery benches, extracted core, op_drift_mv at most 0.02 mV), so the noise, recovery, mismatch and leakage benches use it.
