# Peak detector: a higher peak after found is not followed

The block testbench sends a 2 fC pulse 3 us after a 1 fC pulse with no reset between, and held must then follow the higher peak. The rebuilt cell holds the first peak and does not move: the error is -68 to -80 mV at every corner (scratch runs, schematic). This is not fixed.

In hold the error at the pair is negative, so the first-stage output falls to ground and the gate rises to vdd. The Miller capacitor (2.5 pF) is then charged about 0.8 V beyond its rest voltage, and the first stage, with 4 uA of tail, needs at least 0.5 us to take that charge out, which is the whole rise of the second pulse. The 2 uA drawn from the first-stage output in hold adds an offset of about 125 mV at the degenerated pair on top of that.

Two changes were tried. A 0.2 us pulse of the pull-down, instead of a lasting one, left the second pulse where it was, because the windup alone is enough. Holding the zero node at the rest replica's level while found is set and the gate is above the trip level limited the windup, but the loop then ran without its zero whenever the clamp let go, and a 4 fC pulse was held 120 mV high. A clamp that keeps the first-stage output near the turn-on of the second stage, and a hold level reached without the lasting pull-down, are the next steps.
