# Detector model: extra leakage from the shot-noise node in transient

In the first csa bench run at tt, the twenty Mz copies carried 355 pA each at rest, against the detector's 100 pA. The detector model couples its shot-noise resistor (517.4 Mohm) to the sensor through a 1 uF capacitor. In a transient that capacitor keeps the voltage of the initial operating point (0.22 V in that run), so the resistor drew another 260 pA from the input for the whole run.

The csa bench now sets `.ic v(xdet.shot)=0.35`, and the rest current through Mz drops to 91 pA. Any transient bench that includes the detector model needs the same initial condition, or else the leakage it simulates depends on the operating point at t = 0.

The detector model has since been changed so that the resistor's noise current is copied into the sensor node with no blocking capacitor, and the initial condition has been taken out of the csa bench.
