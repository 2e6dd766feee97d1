# Channel: charges soon after calibration

The early bench runs the whole channel as the channel bench does, with its logic in d_cosim, a 1 us supply ramp and enable tied high, and puts charges of 0.25, 0.5, 1, 2, 3 and 4 fC every 8 us from 28 us. In the runs below cal_done rose between 19.5 and 24.5 us, so the first charge comes 3.5 to 8.5 us after the end of calibration. Each charge follows a 1 us peak reset that ends 1.8 us before it. The held step is read 2.5 us after the charge against the held level just before it, and gain and INL are the least-squares slope and the largest deviation from that line as a share of its 4 fC end, as in the linearity bench. The bench fails with no figure when cal_done has not risen by the first peak reset at 25.2 us, where the clock stops.

## 1 Runs

The rows of the bench hold at 1.08 V and 70 C at each process corner. The table gives the runs made with `signoff sim signoff/lunex.toml early --corner CORNER --at vdd=VDD --at temp=TEMP`, on the extracted CSA core with the other blocks as schematics.

| Corner | Supply, temperature | cal_done | Held at 0.25, 0.5, 1, 2, 3, 4 fC | gain_mv_fc | inl_pct |
|---|---|---|---|---|---|
| tt | 1.08 V, 70 C | 24.45 us | 17.11, 34.50, 69.12, 133.06, 186.57, 230.87 mV | **57.67** | **3.84** |
| ss_cold | 1.08 V, 70 C | 23.35 us | 16.15, 32.67, 66.12, 133.26, 199.57, 265.16 mV | 66.51 | 0.22 |
| ff_hot | 1.08 V, 70 C | 19.55 us | 18.66, 38.33, 78.47, 158.78, 236.03, 309.37 mV | 77.91 | 0.84 |
| tt | 1.2 V, 27 C | 22.15 us | 17.82, 36.08, 72.97, 146.95, 221.19, 295.29 mV | 74.03 | 0.08 |

Bold marks a figure that misses its limit. At tt the steps up to 1 fC follow about 69 mV/fC, and from 2 fC upwards they fall short, by 16 % at 4 fC. The high clamp of the CSA sits lowest at 1.08 V and 70 C, and it takes part of the larger charges there, as it does in the recovery bench at the same supply and temperature. The CSA output was not saved in this bench. These runs were made with the clamp in the drawn core as it then was.

With the high clamp cut after the start phase and the floor XMq on the replica gate (see the note on the CSA high clamp at 1.08 V and 70 C) and the recompensated vcmb buffer, the same bench gives the figures below (`signoff sim signoff/lunex.toml early --corner tt,ss_cold,ff_hot`, 1.08 V and 70 C, extracted core). Both rows are met at every corner.

| Corner | cal_done | Held at 0.25, 0.5, 1, 2, 3, 4 fC | gain_mv_fc | inl_pct |
|---|---|---|---|---|
| tt | 20.75 us | 17.64, 35.83, 72.90, 147.46, 222.02, 296.12 mV | 74.35 | 0.09 |
| ss_cold | 22.85 us | 16.28, 32.93, 66.68, 134.74, 202.77, 270.67 mV | 67.90 | 0.10 |
| ff_hot | 19.55 us | 18.87, 38.80, 79.54, 161.81, 243.44, 324.99 mV | 81.74 | 0.10 |

One run at tt took 400 s of user CPU time at 1.08 V and 70 C and 425 s at 1.2 V and 27 C, measured with the shell's `time` around `signoff sim` on the shared 8-core machine.
