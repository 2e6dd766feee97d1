# Peak detector: current-mode design

## 1 Design

The peak detector is the classical configuration in its current-mode form. A one-stage amplifier with a PMOS pair compares vsh (XM1) with the hold capacitor (XM2). Its output current, on top of a standing current Ib of about 0.16 uA from XMib, flows into the small NMOS diode XMn. XMm copies that current and sinks it from the PMOS diode node (gate), which XMip and XMdi feed with Ib + dI from vdd. The tracker XMt mirrors the PMOS diode XMp onto Ch = 2 pF. The tracker therefore carries K (i_out - dI), where i_out is the amplifier's output current and K the ratio of XMt to XMp. Once i_out falls below dI, the excess pulls the gate node to vdd and the tracker turns off. The loop rectifies by construction, and the rest level and every held peak settle where the amplifier delivers dI, that is dI/gm (about 0.1 mV) below vsh. A higher peak before the next reset is followed in the same way, because nothing latches.

The parts of the cell and their operating points at tt are listed below.

| Part | Devices | At tt |
|---|---|---|
| amplifier | tail XMta from its own diode XMtd, pair XM1 and XM2 of 3/0.15 um with wells on vdd, cascodes XM1c and XM2c with gates on vss, mirror XM3 and XM4 with cascodes XM3c and XM4c | 12 uA tail, gm of XM2 92 uS |
| NMOS diode | XMn and XMm of 0.2/1.5 um, cascode XMmc with its gate from the follower XMf | out 0.29 V at rest |
| PMOS diode node | XMp and XMt of 1/0.25 um, Ib + dI from XMip and XMdi | dI 10 nA, node about 5.5 fF |
| tracker source | 12.5 kohm from vdd with a 5 uA bleed | 73 mV below vdd |
| hold | Ch, cap_cmim 36.5 um square | 2.0 pF (1.8 to 2.2 pF over the corners) |
| clear | XMr1 and XMr2 of 0.5/0.5 um in series, middle node on held through XMg in hold | clears to vss |
| buffer | devices unchanged, gates of XMba and XMb6 from its own vbp-unit diode XMbd | 34 uA |
| bias | local vbp-unit diodes XMid (current sources) and XMbd (buffer), each fed by a vbn unit, and on vbp only the 2 pF capacitor XCbp | 1 uA each |

The block draws 59 uA at tt (45 uA at ss_cold, 82 uA at ff_hot).

Two details set the accuracy of the amplifier. Its output looks into XMn, whose impedance at Ib is about 330 kohm, so the mirror under the pair must have a much higher output impedance. XM3 therefore takes its gate from the top of its cascode XM3c, XM3 and XM4 work at the same drain voltage, and the cascode gate cb comes from a replica (XMrb, XMr3c, XMr3) at a third of the current density, which places y3 and y4 about 0.1 V under the diode levels at every corner. Second, XMm works with its drain at the gate node, near 0.8 V, and XMn at 0.29 V. The kit's NMOS in weak inversion carries 20 to 30 % more at the higher drain voltage, so XMmc holds the drain of XMm near out, with its gate one PMOS Vsg above out from the follower XMf. XMm then copies XMn within 2.5 %. With the difference of XMip and XMib, whose drains also sit at the two levels, the excess left at the threshold is 2 to 5 nA of the nominal 5 to 19 nA of dI over the corners, so the offset dI/gm stays under 0.1 mV, and the excess grows by gm, about 90 nA/mV, as soon as vsh falls below its peak.

## 2 Loop

The loop from hold around the amplifier, the two mirrors and Ch is one integrator,

T(s) = K eta gm / (s Ch'),

where eta is the share of the amplifier's output current that reaches XMn and Ch' is Ch with the buffer input and wiring. At tt and 20 nA of tracking current: gm = 92 uS (XM2 at 6 uA in moderate inversion), K = 1.15 (XMt works at a higher drain-source voltage than XMp), eta = 0.7 (the DC slope of the loop is 76 uS from the pair input to the tracker current) and Ch' = 2.05 pF. Then

fc = K eta gm / (2 pi Ch') = 1.15 x 0.7 x 92 uS / (2 pi x 2.05 pF) = 5.7 MHz.

The loop-gain deck of the loops bench, run with its crossing printed, reads 5.0 MHz at 20 nA and 5.4 MHz at 50 nA. K and gm do not depend on the tracking current as long as the amplifier stays in its linear range. At 2.6 uA the cascode XMmc leaves saturation at the low gate-node voltage, K falls, and the crossover drops to 0.45 MHz at tt and 0.09 MHz at ss_cold, which only adds margin.

The non-dominant poles are the two diode nodes. The PMOS diode node at 20 nA has gm = 17.5 nA / (1.3 x 25.9 mV) = 0.52 uS on about 5.5 fF (two gates of 0.4 fF, the drains of XMp, XMip, XMdi, XMmc and XMpu, the overlap of XMt and 1 fF of wire), a pole at 15 MHz (14.8 MHz in that deck), which costs 18 deg at fc. At 50 nA the pole is twice as high. The NMOS diode node has 3 uS on about 12 fF, a pole near 35 MHz and 7 deg. The hand estimate of the margin at 20 nA is 90 - 18 - 7 - 1 = 64 deg, and the bench gives 63.6 deg.

The loop lags a rising pulse by tau = 1 / (2 pi fc) = 32 ns. A first-order follower with this tau, integrated numerically over the 0.5 us pulse shape, holds 4 fC (300 mV) about 1.9 mV low and 0.25 fC 0.1 mV low. Referred to the level before the pulse, the bench gives -1.34 mV at tt and -1.89 mV at ss_cold, where fc is 4.4 MHz.

## 3 Hold and droop

After the peak vsh falls, XM1 takes the tail, out falls to ground and the excess pulls the gate node to vdd within about 0.1 us of the 4 fC peak. The tracker source sits 63 mV (ss_cold), 73 mV (tt) and 89 mV (ff_hot) below vdd, so the tracker then has a negative Vgs. The middle node of the clear stack follows held through XMg, so XMr1 has under 1 mV across it and a Vgs of minus the hold voltage. Every device on Ch is thus reverse-biased in hold. The budget and the device currents at ff_hot, with hold at 0.45 V and vsh at 0.15 V for 20 us, are given below.

| Device on Ch | Condition in hold | Budget | Simulated |
|---|---|---|---|
| XMt channel | Vgs = -89 mV | 60 pA | 24 pA |
| XMt drain junction | reverse, 0.9 V | 10 pA | 1.4 pA |
| XMr1 channel and junction | Vds 0.6 mV, Vgs -0.44 V | 20 pA | under 0.1 pA |
| XM2 gate | gate leakage | 5 pA | 1.0 pA |
| XMb2 gate | gate leakage | 20 pA | 11.5 pA |

The hold node rises by 0.022 mV/us at ff_hot (40 pA net on 1.8 pF), 0.045 mV over the 2 us window, and by 0.005 mV at tt.

The droop window, 0.5 to 2.5 us after the 4 fC peak, sees vsh fall from 0.27 to 0.15 V. The tail node follows it, and XM2, with 1.4 fF of gate (0.07 % of Ch), couples 0.07 % x 0.12 V = 0.08 mV into Ch. The buffer adds 0.03 to 0.08 mV while its own bias and offset settle after the pulse. The hand sum at ff_hot is 0.08 + 0.045 + 0.05 = 0.18 mV, against 0.14 mV in the bench and 0.21 mV at ss_cold, where the leakage is negligible and the coupling and buffer terms are larger.

## 4 Reset

peak_reset closes XMr1 and XMr2 and clears Ch to vss within 0.1 us (60 ns to 1 % from 0.3 V at tt). XMpu holds the gate node at vdd, so the tracker is off and takes nothing from the stack. Held falls to about 44 mV, the bottom of the buffer. At the release the amplifier is fully steered, the tracker charges Ch at up to about 3 uA, and Ch reaches the vsh rest within about 0.3 us from below, so any charge from the release of the stack only changes what the loop puts back. No current flows into vsh. The buffer and the current sources take their gates from local diodes, because on the shared vbp line their drain swing at a reset moved vsh by up to 5 mV (see the note on reset kicks on the shared vbp line).

## 5 Results

The block testbench (`signoff sim signoff/lunex.toml peak --corner X`, schematic) gives the figures below, in mV, as held minus the vsh peak, so the offset of the loop and the buffer is included.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| 0.25 fC | -0.66 | -0.93 | -0.37 | |
| 1 fC | -0.84 | -1.18 | -0.72 | |
| 2 fC | -1.12 | -1.58 | -1.06 | |
| 4 fC | -1.72 | -2.57 | -1.71 | |
| 1 fC after the 4 fC reset | -0.84 | -1.18 | -0.72 | |
| 2 fC 3 us after 1 fC, no reset | -1.13 | -1.59 | -1.07 | |
| peak_error_mv | 1.72 | 2.57 | 1.71 | 3 |
| peak_rest_mv | 0.38 | 0.68 | 0.07 | 1 |
| peak_droop_mv | 0.18 | 0.21 | 0.14 | 0.3 |

The loops bench (`signoff sim signoff/lunex.toml loops --corner X`, schematic) gives these phase margins in degrees, against at least 45.

| Tracking current | tt | ss_cold | ff_hot |
|---|---|---|---|
| 20 nA | 63.6 | 67.8 | 68.9 |
| 50 nA | 73.1 | 75.8 | 76.1 |
| 2.6 uA | 94.0 | 110.0 | 94.3 |
| buffer | 89.9 | 90.9 | 88.4 |

The whole channel and the linearity bench (`signoff sim signoff/lunex.toml channel --corner X` and `linearity`, schematic CSA core) gave the figures below.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| errors | 0 | 1 | 0 | 0 |
| baseline_drift_mv | 0.14 | 0.16 | 0.10 | 0.5 |
| empty-reset offset (mV) | -0.37 | -0.68 | +0.05 | 1 |
| held for 0.25, 1, 2, 4, 1 fC (mV) | 17.5, 72.0, 145.2, 291.6, 71.5 | 16.3, 66.2, 133.1, 266.6, 66.3 | 18.5, 77.8, 159.1, 322.5, 77.6 | |
| gain_mv_fc | 72.8 | 66.0 | 80.7 | 63.75 to 86.25 |
| inl_pct | 0.26 | 0.47 | 0.41 | 1 |

The failed check at ss_cold is the 1 fC charge at 55.5 us, read as 2.27 mV of undershoot because vsh is still rising back from the 4 fC charge before it. That comes from the front end and not from the peak detector; see the note on the undershoot of the 1 fC charge after 4 fC at ss_cold.

Scratch runs of the block testbench outside CI gave a worst error of 2.37 mV at ss_cold, referred to the level before the pulse, with the 4 fC top at 0.49 V (85 mV/fC), and the rest offset at ss, 70 C, 1.08 V was 0.94 mV, close to its 1 mV limit, since the buffer's own offset is largest there.

## 6 Benches

The block testbench reads held against the vsh peak, offsets included, and peak_rest_mv takes the worst of the five resets, each read 1 us after the reset. The loops bench opens the loop at the gate of XM2 and draws the tracking current from Ch with a bench sink. In the front-end decks it now holds the peak reset high, since at rest the hold node has no DC path apart from the tracker at picoamperes, and the csa and pole decks at ss_cold found their operating point only through the transient fallback of ngspice. It also includes the kit's standard cells where the netlist lacks the buffer that loads comp, which the latch cell used to bring in.
