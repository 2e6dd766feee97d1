# CSA start placement: NMOS pair without headroom

The first start-phase placement stage compared out with vout_ref on an NMOS pair whose reference-side drain was the input. In the power-up run at tt the common source settled at 0.347 V against 0.353 V on the input, so the reference-side device had almost no drain-source voltage and worked as a resistor. The output was held about 65 mV below vout_ref instead of at it.

The stage now uses a PMOS pair with the tail at vdd. The reference-side PMOS drives the input directly and the output side feeds an NMOS mirror whose output is also on the input, so both devices on the input keep 0.35 V or more across them at every corner.
