# Discriminator: release right after the rise in one mismatch seed

With the hysteresis source dumped straight into vss, the mismatch run with seed 3 at tt printed hyst_mv = 0.1 against 3.5 in the other seeds, so comp fell almost at the level where it had risen. The likely cause is charge sharing. The hysteresis node sat at 0 V while dumped, and when comp rose it was switched onto o1 near 0.3 V. That pulled o1 down by several millivolts at the moment of the decision, which acts against the hysteresis and can release the comparator at once.

The dump now goes into a small NMOS diode at the current density of the load mirror, so the hysteresis node waits near the o1 level. With the present cell the bench runs through in seed 3 and prints hyst_mv = 3.59, in line with the other seeds (3.23 to 3.73 mV over the 19 seeds that ran through), so the glitch is gone on that seed.
