# Bias: vcmb buffer noise in the ENC

The noise bench at tt (schematic, with the third-cut CSA) printed 105 e- with a bias-block share of 64 e-, against a budget of 20 e- for vcm. The share came almost entirely from the vcmb buffer: its input pair (4 um by 2 um at 0.5 uA) and its mirror loads (1 um by 2 um) were small and ran at little current. The vcmb noise does not cancel at vsh inside the shaper band, because the pole stage sees 500 fF of Cz on its inverting input and so amplifies its non-inverting input by about 1.7 there, while the vref2 divider passes vcmb straight.

The buffer now runs at 4 uA with a 20 um by 2 um pair and 4 um by 8 um loads, and its output stage carries 4 uA. The same bench then printed 95 e- with a bias share of 47 e-. The startup bench still met its row at every corner (2.8, 3.5 and 3.5 us). The share is still over its budget; a filter between vcmb and the shaper, or a pole stage that follows vcmb at unity gain in band, would take the rest.
