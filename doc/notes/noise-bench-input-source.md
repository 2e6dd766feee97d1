# Noise bench: .noise aborted

The first runs of the noise bench at tt stopped with 'Too many iterations without convergence' in the .noise analysis, although the transient and an .ac of the same circuit solved their operating point. A resistor divider alone failed the same way. The input source named in the noise command had no AC value, and ngspice then aborts the analysis with that misleading message. The bench names the baseline source, which carries `ac 1`; the input-referred figures are not used.

A `save` of one vector before the transient also left the noise analysis with nothing to write, so the bench saves all vectors again before it.
