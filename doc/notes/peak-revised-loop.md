# Peak detector: tracking loop rebuilt to the revised plan, not adopted

## 1 Design

The tracking amplifier is a PMOS pair (2/0.5 um, wells on vdd) with 30 kohm of source degeneration on a 4 uA tail, an NMOS mirror and an NMOS second stage. The second stage's 4 uA load takes its gate from a local diode (vbpl) fed by one vbn unit, so the railed second stage in hold no longer steps vbp. A Miller capacitor of 2.5 pF in series with 340 kohm closes the second stage, so above the zero (about 0.19 MHz) the amplifier is a flat gain near 4. The tracker is a 4/1 um PMOS with 220 kohm of degeneration onto Ch = 1 pF. A bleed of about 0.4 uA through that resistor holds its source about 0.1 V below vdd, so the gate railed at vdd reverse-biases the tracker in hold.

At rest the tracker carries 62.5 nA into a switched sink (ten 6.25 nA fingers of a local divider). The found latch is set when a comparator sees the tracker gate pass the gate of a replica, which is the tracker with its own resistor and bleed, diode-connected at nine tenths of the rest current, so found trips on an absolute drop of 6.25 nA. In hold the sink opens, its middle node is parked on vsh, and 2 uA is drawn from the first-stage output so that the gate rises across Rz at once. After found the tracker still answers the amplifier.

The first 0.5 us of peak_reset (0.65 us at ss_cold, 0.45 us at ff_hot) is a preset window. The clear switch (70 kohm) holds Ch on vsh, the first-stage output is held on a diode copy of the second stage, and the gate and the zero node are driven by a follower of a second replica held at the rest current. The Miller capacitor therefore starts from its rest charge whatever the hold phase left on it. For the rest of the reset the loop settles on Ch alone with the latch held clear.

The table below gives the loop figures of the loops bench (schematic, `signoff sim signoff/lunex.toml loops --corner X` in a scratch copy). The rest point is taken with the latch held clear (see the note on the found latch at the operating point of the loops bench), so it coincides with the reset point.

| Point | tt | ss_cold | ff_hot |
|---|---|---|---|
| rest and reset, margin (deg) | 76.4 | 75.7 | 77.3 |
| rest, crossover (MHz) | 0.94 | 0.72 | 1.31 |
| 1.3 uA, margin (deg) | 82.8 | 82.5 | 82.3 |
| 1.3 uA, crossover (MHz) | 1.98 | 1.66 | 2.31 |

## 2 Attempts

Every figure below comes from the block testbench at tt (schematic, scratch runs), in mV, held minus the vsh peak, unless a corner is named.

1. A = 3.5, Cc = 5 pF, presets of the first-stage output and the zero node from a 50-copy tracker replica. The presets could not move 4 pC in 0.5 us, held ended 35 mV below vsh after the reset, and the rest error was 35.6 mV.
2. Cc = 2.5 pF, stronger presets, gate preset added. The replica sat 50 mV from the loop's rest gate, so found was set at the release of the reset. Rest error 18 mV.
3. The rest and trip sinks did not keep their ratio; see the note on sink current against drain voltage. A cascode referred to vsh fixed it.
4. The comparator output never fell below 0.56 V (the NMOS pair's tail), the threshold of the inverter after it, so found was set at every release. A second gain stage fixed it. Rest 0.85, 0.25 fC +5.5, 4 fC +4.0, droop 5.8 mV, because the tracker kept charging Ch while the Miller capacitor slewed after found.
5. A 2 uA pull-up on the gate after found did not move it, since the Miller loop holds that node. Drawing the same current from the first-stage output stops the tracker within nanoseconds.
6. The remaining droop came from vsh; see the note on vsh coupling into hold. Droop 0.19 mV.
7. A = 6 (Rz = 520 kohm) held 4 fC 5.7 mV low, so Rz stayed at 340 kohm.
8. Preset from a rest replica through a follower: rest 0.11 mV. At ss_cold the follower did not settle and found was set at release; a wider pair fixed it.
9. A follower left on, with the first-stage preset switched instead: at ss_cold rest 5.9 mV and 0.25 fC held 25 mV low, because the diode copy of the second stage lands 14 mV from the rest level there. Not kept.
10. The clear switch closed for the whole reset, without its dummy: rest 1.5 mV at tt and found set at release at ss_cold, so it closes only in the preset.
11. Every pulse was held 2 to 4 mV low from the charge of the sink switch at found; see the note on the charge at the found transition. With that fixed and a 12.5 nA window, tt gave -1.35 to -0.11 mV and rest 0.90 mV, but the channel bench at tt held 0.25 fC as 15.0 mV against at least 15.9 mV.
12. The window was narrowed to 7.8 nA and to 6.25 nA, since the loss after the peak grows as the square of the window. Both hold every pulse within 0.5 mV at tt, but at ss_cold the replica preset lands outside the narrower window and found is set at the release of some resets.

## 3 Results

The block testbench gives the figures below for the rebuilt cell with the 6.25 nA window (mV, schematic, `signoff sim signoff/lunex.toml peak --corner X` of tb/peak_detector_tb.sp in a scratch copy).

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| 0.25 fC | -0.48 | -23.5 | -1.09 | 3 |
| 1 fC | 0.32 | -2.96 | 4.59 | 3 |
| 2 fC | 0.28 | -4.16 | 5.15 | 3 |
| 4 fC | 0.38 | -6.22 | 6.93 | 3 |
| 1 fC after the 4 fC reset | 0.31 | -79.2 | 4.58 | 3 |
| 2 fC 3 us after 1 fC, no reset | -74.3 | -154.2 | -66.5 | 3 |
| peak_rest_mv | 0.92 | 4.80 | 1.90 | 1 |
| peak_droop_mv | 0.18 | 0.28 | 0.55 | 0.3 |

The same testbench gives the figures below for the cell in the tree (mV, schematic, scratch runs).

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| 0.25 fC | 3.84 | -3.74 | -3.49 | 3 |
| 1 fC | 1.91 | -0.10 | -1.62 | 3 |
| 2 fC | 1.64 | -2.94 | -1.91 | 3 |
| 4 fC | 2.41 | -1.35 | -2.30 | 3 |
| 1 fC after the 4 fC reset | 1.22 | -4.40 | -1.08 | 3 |
| 2 fC 3 us after 1 fC, no reset | -36.7 | -53.7 | -24.8 | 3 |
| peak_rest_mv | 0.74 | 7.60 | 7.50 | 1 |
| peak_droop_mv | 3.57 | 3.22 | 9.16 | 0.3 |

## 4 Open points

The higher second pulse is not followed at any corner; see the note on a higher peak after found.

At ss_cold the preset of the first-stage output comes from a diode copy of the second stage whose drain sits 0.25 V below that of XM5, so it lands several millivolts off, and the slow integrator leaves the tracker outside the 6.25 nA window at the end of some resets. Found is then set before the pulse, and the pulse is lost. With a 12.5 nA window this did not happen (errors -2.9 to -7.3 mV, rest 2.0 mV at ss_cold), at the cost of the 0.25 fC check of the channel at tt.

At ff_hot the loop overshoots the larger peaks by 4 to 7 mV, the rest level ends 1.9 mV above vsh, and the droop is 0.55 mV, from the tracker leaking while its gate climbs the last 20 mV to vdd after found.

The 6.25 nA window was not checked against noise, since the transient benches carry no device noise.

## 5 Whole channel

The rebuilt cell was run in the channel bench at tt (schematic, `signoff sim signoff/lunex.toml channel --corner tt` in a scratch copy, with the idle power window of the post script ended at 59.9 us, because the run ends at 60 us and the script refused a window that reaches its end). The table below gives its checks beside those of the cell in the tree, run the same way.

| Channel at tt | Cell in the tree | Rebuilt, 12.5 nA window | Rebuilt, 6.25 nA window |
|---|---|---|---|
| errors | 0 | 2 | 2 |
| empty-reset offset (mV) | 0.93 | 0.86 | 1.08 |
| held for 0.25, 1, 2, 4, 1 fC (mV) | 19.5, 71.1, 143.4, 290.8, 68.3 | 15.0, 71.1, 145.2, 292.4, 70.3 | 16.6, 71.6, 145.7, 293.7, 70.8 |
| failed checks | none | 0.25 fC held 15.0 mV against 15.9; vsh 0.32 mV below its baseline after 0.25 fC | empty reset 1.08 mV from the vsh rest; vsh 0.34 mV below its baseline after 0.25 fC |

The vsh check after 0.25 fC fails on a slow fall of the baseline, which is still recovering from the first peak reset at 31 us, where Ch is cleared from about 1 V into vsh. Both cells show that fall, and the cell in the tree passes the check narrowly. Because the rebuilt cell fails two checks of the channel at tt, the cell in the tree stays. The channel was not run at ss_cold or ff_hot with the rebuilt cell.
