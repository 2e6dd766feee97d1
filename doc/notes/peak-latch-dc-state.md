# Peak detector: found latch at the operating point of the loops bench

The loops bench found no crossing for the rebuilt cell at its rest point (peak_reset low), at tt, with or without the seed from a power-up transient. The operating point had found set, the sink off, the gate at vdd and hold at 0.73 V, so the loop was open.

With peak_reset low the latch holds either state at DC, and the set state is a valid solution whatever the seed, since the gmin stepping that follows the nodesets may cross into it. The scratch runs of the rebuilt cell therefore took the rest point with peak_reset high. After the preset window the latch is held clear and the loop is closed on Ch alone with the clear switch open, which is the state in which a pulse is awaited, so the rest and reset points of that cell coincide. The loops bench in the tree keeps peak_reset low at rest for the cell in the tree, and needs the change if the rebuilt cell is adopted.
