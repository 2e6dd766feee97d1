# Channel: undershoot of the 1 fC charge after 4 fC at ss_cold

With the current-mode peak detector and the extracted CSA core, the channel bench at ss_cold fails one check. The 1 fC charge at 55.5 us comes 5 us after the 4 fC charge, and vsh falls 0.99 mV below its level just before that pulse, against 1 % of the 66 mV peak (0.66 mV). The bench was run with `signoff sim signoff/lunex.toml channel --corner ss_cold`.

The cause lies in the front end, not the peak detector. vsh reads 152.49 mV before the 4 fC charge, 154.8 mV 2.5 us after it, 152.29 mV just before the 1 fC charge, and 151.41 mV 3.5 us after the 1 fC charge. The 4 fC pulse therefore leaves a slow undershoot of about 1 mV (0.35 % of its 270 mV peak, as in the recovery bench at ss_cold), which is still decaying when the 1 fC charge arrives, so the smaller pulse is judged against a falling baseline. The same deck with the schematic core gave 2.27 mV. The latch cell had hidden the tail, since its resets moved vsh by tens of millivolts.

The recovery and undershoot rows of the 4 fC pulse were met at every corner. The tail came from the high clamp of the CSA, whose subthreshold current at the top of the 4 fC pulse no Mz copies. With the clamp cut after the start phase (see the note on the CSA high clamp at 1.08 V and 70 C), the channel bench at ss_cold ends with 0 failed checks (`signoff sim signoff/lunex.toml channel --corner ss_cold`, extracted core, cal_cycles 236.52, baseline_drift 0.19 mV), and the function row is met there.
