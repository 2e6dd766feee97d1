# CSA leakage copy on the replica node

At ff_hot the power-up run settles with out 23 mV below vout_ref. Ammeters at rest give 102 pA in XMr, 53 pA in XMf, 37 pA from the gate of XM1 and 10 pA from the clamp XMu into the input, so the placement against vout_ref leaves out off its final value and it returns with the 12 us reset time constant.

Copies of both leakage paths were put on ir. A full copy of the XM1 gate (channel at the tail) and a copy of XMu moved out by only 5 mV, because ir rests 70 mV above the input at ff_hot (the replica amplifier has a low gain), and its gate capacitance slowed ir to 43 us. A small gate copy with its channel at vdd (w=1.5u l=0.4u) together with the XMu copy brought out within 1 mV of vout_ref at ff_hot, but overcompensates at tt (out 3 mV above vout_ref), and with less current left in XMr the replica loop slows.

| Variant | Corner | out | vgf | ir | iz | out error at 12 us |
|---|---|---|---|---|---|---|
| no copy | ff_hot | 18.5 us | 24.0 us | 12.7 us | 12.0 us | +32.8 mV |
| XM1 gate copy at the tail, XMu copy | ff_hot | 55.4 us | 50.3 us | 42.7 us | 15.2 us | -17.9 mV |
| gate copy at vdd w=1u, XMu copy | ff_hot | 47.7 us | | 22.5 us | 11.9 us | +16.4 mV |
| gate copy at vdd w=1.5u, XMu copy | ff_hot | 51.5 us | 38.7 us | 29.5 us | 11.8 us | +8.8 mV |
| gate copy at vdd w=1.5u, XMu copy | tt | 26.1 us | 19.1 us | 9.6 us | 11.1 us | +0.9 mV |

None of the copies is in the cell. A copy is usable only if the replica loop keeps its speed with less current in XMr, for example with a smaller ir capacitance once the copy itself adds none.
