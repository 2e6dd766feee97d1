# Bench time of the channel, linearity and trim benches

The three longest benches spent most of their steps at the edges of the 10 MHz clock. Each edge through the kit buffer of the logic costs about 50 steps, and the clock ran over the whole of each run. The logic holds no state that the clock changes while it is in reset or after cal_done, and the flag is a gate of comp and cal_done, so each bench now runs the clock only where the logic uses it.

| Bench | Clock runs |
|---|---|
| channel | from the start to 31 us (the 300-cycle calibration limit), and again from 57.05 us for the idle-power window |
| linearity | never, since enable is held low |
| trim | from five cycles before enable to 0.6 us after cal_done |

The held amplitudes depend on the step pattern at the 0.3 to 0.4 % level, because the clock edges also cut the integration order every 50 ns. A pulse source on a 10 kohm resistor keeps those breakpoints in the channel and linearity decks, so the figures stay those of the full clock. The channel bench now takes its idle power as a time average of the supply current, since the steps crowd at the clock edges, where the buffer draws its spikes.

The table gives the user CPU time of one run at tt, measured with `/usr/bin/time` around `signoff sim signoff/lunex.toml BENCH --corner tt` on the same 8-core machine, with the current-mode peak detector and the extracted CSA core, before and after the change (trim: two fixed-seed samples).

| Bench | Before | After | Figures before and after |
|---|---|---|---|
| channel | 739 s | 477 s | errors 0 and 0, baseline_drift_mv 0.238 and 0.238, held at 4 fC 295.75 and 295.85 mV |
| linearity | 740 s | 162 s | gain_mv_fc 73.97 and 74.02, inl_pct 0.207 and 0.210 |
| trim, two samples | 401 s | 185 s | error_mv 0.149 to 0.925 in both |

The runs before the change used the decks of the previous landing with the cells of the tree. Other simulations ran beside them on the machine.

Two other routes were tried on the schematic core and not kept. Starting the linearity run from a DC operating point saved 20 us of run but raised every held amplitude by 3.4 mV, because held still moves by millivolts just after the empty reset, and the operating point needed source stepping at tt. A looser step control for every device (`xtrtol=7`) saved a further quarter of the trim time, but would need the whole 20-sample run to show that the discriminator does not stall at an edge. A step limit alone does not replace the breakpoints: with no clock, a 2 ns limit gave an INL of 0.383 % and a 20 ns limit 0.340 % at tt, while a 1 ns limit reproduced the clocked figures.
