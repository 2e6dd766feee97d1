# Discriminator bench: 'timestep too small' at comparator edges

The discriminator bench stopped with 'timestep too small' at a comparator edge in most runs, at tt, at the corners and in six of eight mismatch seeds. The solver reported the node xbias.ncore, and the node vbn or vbp when the bias block was replaced by ideal sources. That node is where the error shows up, not where it starts. Changing the step limit, the integration method or the linear solver only moved the failure to another edge.

Two changes to the design made it less likely. First, the hysteresis and trim steering switches were PMOS devices working at nodes between 0.3 and 0.5 V, where they only just conducted and left small, high-impedance nodes that the gate edges kicked. They are now NMOS devices, oriented so that each conducts forward. Second, the hysteresis dump switch was driven from the slow first inverter, which left the hysteresis node floating for several nanoseconds. It is now driven from the last two inverters.

The bench now relaxes reltol from the header's 1e-4 to 1e-3, and with the final cell it runs through at tt and ss_cold. It still stalls at ff_hot (at 113 us) and in three of eight mismatch seeds at tt (seeds 2, 3 and 8), in calibration and in run windows alike. The cause is not found. The same stall is likely in any longer bench where the discriminator switches, such as the trim and channel benches.
