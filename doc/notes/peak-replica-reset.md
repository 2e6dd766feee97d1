# Peak detector: replica loop in the reset

A reset in two phases was tried. For the first 0.65 us the clear switch held Ch on vsh, the amplifier tail was steered to a second input pair, and that pair closed the loop through a replica tracker (same gate, same source resistor, 1 pF and its own rest sink). For the rest of the reset the switch was open and the loop settled on Ch alone.

At tt the replica loop had not settled when the first phase ended. With a fixed replica sink the tracker ran above the main rest current, because the main limiter XMk2 is short of headroom at 0.15 V and carries less than a copy with the full drain voltage. With the whole sink stack copied into the replica, the replica took part of the min() behaviour of the main sink, and it still moved at the end of the phase. In both cases the tracker carried more than the main sink, the excess charged Ch when the switch opened, the loop turned the tracker off, and the empty-reset level ended 1.9 to 3.2 mV above vsh. The held errors were -2 to -11 mV.

The cause is the rest sink rather than the replica. The min() sink offers almost no restoring current once the tracker current falls below a quarter of the limit, so any start above the rest point drives the loop into the cut-off state it was meant to avoid. The replica was not kept. A rest sink that stays constant at rest and is removed by a fast peak-found decision would make both loops settle, at the cost of the charge lost during that decision.
