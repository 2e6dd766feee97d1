# Shaper: baseline moves until the bias sink settles

In the shaper bench at tt (`tb/shaper_tb.sp`, real bias block, 1 us supply ramp) the first pulses were placed at 40 us, and the baseline between pulses fell from 158.7 mV to 152.7 mV by 70 us. The pole output carried about 2 nA through Rf1 at 40 us and none after 65 us. The cause is in the bias block and not in the shaper. The gate of the 20 Ir sink (vgsink) is still rising at 40 us, from 0.06 V to its final 0.157 V near 65 us, because its reference node is charged by 1 nA. bias_ok has been high since about 10 us by then.

The bench now waits 70 us before the first pulse and refers every amplitude to the level just before its pulse. The bias block should settle the sink before it asserts bias_ok. Otherwise the calibration at about 25 us sees a baseline that is still moving by several millivolts (60 mV per nA at vsh).
