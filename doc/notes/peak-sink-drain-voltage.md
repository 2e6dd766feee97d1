# Peak detector: sink current against drain voltage

The rest sink on Ch and the sink of the trip replica were first taken from the same NMOS divider with five and four equal fingers, so that found would trip 12.5 nA below the rest current. In the block testbench at tt the rest sink carried 70 nA and the trip sink 77 nA, and the tracker gate sat only 3 mV from the trip level instead of about 10 mV.

The cause is the output conductance of these long NMOS devices in weak inversion. A bench of one diode at 12.5 nA and its copies gave, for a copy at 0.78 V of drain against one at 0.15 V, 38 % more current at L = 8 um, 30 % at 16 um and 17 % at 32 um (tt; ss_cold and ff_hot alike). The rest sink works at the hold level, about 0.15 V, and the trip replica's sink at its diode level, about 0.8 V.

The trip sink and the rest replica's sink now sit under an NMOS cascode whose gate is a diode of the same size fed from vsh, so their drains follow vsh as the rest sink's drain follows hold. The window became 13 nA at tt (trip sink 57 nA against a rest sink of 70 nA, scratch run of the block testbench, schematic).
