# Shaper: gain and peaking off with the passive filter values

The first cut used the ideal MFB values (A2 = 8, f0 = 0.66 MHz, Q = 0.55). The shaper bench at tt gave 68.3 mV/fC and a peaking time of 556 ns against 74 to 75 mV/fC and 500 ns. A closed-loop .ac run of the shaper showed the cause. The filter OTA has only about 31 dB of loop gain at DC, where the feedback factor is 1/9, so the DC gain came out at 7.77. At 0.66 MHz its loop gain is about 15 dB, which pulled f0 down to 0.60 MHz, while Q rose only from 0.55 to 0.56.

The passive values are now set for f0 = 0.77 MHz, Q = 0.585 and A2 = 7.75. With the real OTA this gives f0 = 0.68 MHz, Q = 0.60 and A2 = 7.5 at tt, and 75.0 mV/fC with 506 ns peaking. The OTA's share of the gain moves by about 1.5 % between ss_cold and ff_hot. A filter OTA with more gain would shrink that share and the retuning it needs.
