# Peak detector: operating point at ss_cold

At ss_cold the loops bench gave no margin for some decks with the peak detector whose found gate is armed by the pulse. Which decks failed changed from run to run of nearly equal cells: the peak deck at the reset point and the pole deck first, then the csa and filter decks, and after a change of one preset diode width the csa and filter decks while every peak deck passed. In each failed deck ngspice gave up on gmin stepping and source stepping and fell back to a transient operating point. That point is not a DC solution. The loop-opening inductor had not settled (the opened gate at 12 mV against 348 mV on the hold node in one case), the bias release-delay node was still charging at 0.54 to 0.70 V, near the threshold of its inverter, and in the csa deck the peak detector sat in hold with Ch floating at 0.54 V. The AC run then read a loop gain with the wrong sign or no crossing.

The DC solution itself exists. A transient from zero supply, run to 30 us, ends at a state from which Newton converges at once without any stepping. The weak point is the path from the zero start, and two nodes were found to govern it. The first is the core node of the bias block (xbias.ncore). The bias block alone, with the 1 Tohm shunt of the loops bench, fails gmin stepping at ss_cold and converges directly once that node carries a nodeset of 0.367 V. The same nodeset let the failed csa and filter decks reach their operating points, with 79.9 and 65.4 deg. The second is the hold node of the peak detector. The peak deck at the reset point converged by plain gmin stepping only with nodesets on both the bias core and the opened hold net (0.1504 V). Gmin stepping at ss_cold also fails with the peak detector replaced by a two-transistor stub, so the front end relies on source stepping there whatever the peak detector contains.

The outcome depends on the stepping path and not on a defect that a cell change removes. A nodeset of the hold net at 0.150 V instead of 0.1504 V, for example, sent the reset deck back to the transient fallback. A failed ss_cold deck must therefore be read by checking its log for the transient fallback before the figure is trusted. A robust fix belongs in the bench, which could seed the operating point from a short transient or carry nodesets for the bias core and the opened net.

The loops bench now seeds every operating point from the end of a 30 us power-up transient of the closed loop (a nodeset on every node), and decks that close to the same circuit share one seed. With the adopted cell it gave, at ss_cold, 75.3 deg at rest, 56.5 deg at 1.3 uA, 130 deg in reset, 79.9 deg for the csa, 74.0 for the pole, 65.4 for the filter and 90.3 for the buffer, and every deck converged at tt and ff_hot too. The bench takes about 2.3 minutes a corner instead of 16 s.
