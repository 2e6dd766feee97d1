# Calibration: flag pulse at the end of the search

The discriminator flag is the gate `flag = comp & cal_done` in the calibration logic, and the pixel counter counts its rising edges. The search keeps the highest code at which comp reads high, so comp is still high after the last decision of every search that does not end at code 0. cal used to fall and cal_done to rise on the same clock edge, the one into READY. The reference mux then moved from vbl to vth, but comp fell only after the comparator's delay, and the flag gate passed that delay as a pulse with no charge. A counter would have counted one photon at every power-up and every restart.

The channel bench did not see it, because it counted flag edges only in a window around each charge. It now counts every rising edge of flag from half a clock before cal_done rises to the end of the run, and each edge outside the charge windows is a failed check.

## 1 Fix

cal now falls on the clock edge into FINISH, where the last decision is taken, and cal_done still rises on the edge into READY. The reference sits on vth for the two FINISH cycles (200 ns) before the flag gate opens, against a comparator delay of some tens of nanoseconds at most. The search, the codes and the cycle count are unchanged, and the clock is not needed after cal_done. The half DAC unit of the discriminator that centres the residue moves to its operating side at the same edge, once the code is final.

## 2 Runs

The channel bench was run with `signoff sim signoff/lunex.toml channel --corner CORNER` on the extracted CSA core with the other blocks as schematics. The table gives its figures before and after the fix.

| Corner | Logic | errors | Flag with no charge | cal_cycles | baseline_drift_mv | Held at 4 fC |
|---|---|---|---|---|---|---|
| tt | before | 1 | at 22.152 us, 10.6 ns wide at mid-supply | 212.52 | 0.238 | 295.85 mV |
| tt | after | 0 | none | 212.52 | 0.238 | 295.85 mV |
| ff_hot | after | 0 | none | 190.52 | 0.338 | 327.12 mV |
| ss_cold | after | 1 | none | 237.52 | 0.169 | 269.97 mV |

The calibration logic was also run alone in Icarus around a comparator model with a 2.09 mV LSB and an 8 ns delay, over 401 offsets from -42 to +42 mV and two restarts from bias_ok, each followed by one charge (test of the channel flag). Before the fix it gave a flag with no charge in 362 of the 403 calibrations, the other 41 ending at code 0 with comp low, where the offset lies beyond the reach of the DAC. After it there was none, every charge gave one flag, every code was the expected one, and each calibration took 145 cycles from enable as the bench counts them, the same count as before.

In that run the one failed check at ss_cold was the undershoot of the 1 fC charge at 55.5 us (0.99 mV), described in the note on the ss_cold tail, which the cut clamp of the CSA later removed. The channel bench was not run at ss_cold and ff_hot before the fix.

The benches that calibrate without the whole channel were run at tt after the fix. The trim bench (`--samples 2`, schematic) gave a trimmed error of 0.148 and 0.926 mV in its two fixed-seed samples, as before. The slowramp bench (schematic) gave 163.5 cycles and a trimmed error of 1.19 mV, as before.
