# Bias: Ir across the corners

The old sink reference was a fixed fraction of the core current, which is PTAT over rppd. Ir came out at 101 pA (tt), 75 pA (ss_cold) and 143 pA (ff_hot), outside the 15 % band. The reference is now mostly the Vgs of a unit NMOS (250 nA) across an rppd resistor. That current rises at ss_cold and falls at ff_hot, and a share of core current added to it cancels the rest.

Three faults were met on the way. A wide, short follower (w = 2 um, l = 0.5 um) drove the sink gates with only 0.11 V of Vgs at ff_hot, so the reference device had 46 mV across it and sat in triode. Ir read 111 pA there against 100 pA at tt. A narrow follower (w = 0.15 um, l = 2 um) now keeps the reference drain 0.15 V above the sources at ff_hot. A core share taken from a single narrow NMOS came out far from its drawn ratio. With w = 0.25 um, l = 2 um, Ir read 98 to 120 pA over the corners. With w = 0.15 um, l = 4 um, the share alone changed by a factor of seven between ss_cold and ff_hot, which points to the narrow-width threshold shift. The share is now a stack of five unit NMOS copies of the core (0.2 uA). Finally, Ir at 0.25 V read 2 % below i20 / 20 at 0.35 V through the drain conductance of the 10 um units. The CSA holds ir near vcm, so the bench now holds both sinks at 0.35 V.

The startup bench now gives Ir = 100.6 pA (tt), 102.4 pA (ss_cold) and 100.0 pA (ff_hot), with i20 / Ir = 20.00 at each corner.
