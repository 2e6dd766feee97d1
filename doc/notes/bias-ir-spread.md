# Bias: Ir across the crossings

The bias block of this note is the flat bias, which is not adopted (see the note on it); the tree keeps the PTAT bias.

Ir is a copy of a reference current of the form V / R, with V the sum of a unit NMOS Vgs and a PTAT term, and R an rppd resistor. The rppd corners are 234 and 286 ohm per square around 260, so Ir moves by -9 % and +11 % with the resistor corner alone. The old mix took only a fifth of its current from the core and fell with temperature, which cancelled the resistor where the resistor and temperature corners move together (ss_cold, ff_hot) but added to it at the crossings, where Ir ran from 80 pA (ff_hot_wcs) to 129 pA (ss_cold_bcs) against 100.6 pA at tt.

The mix is now about 1.4 uA of Vgs / R and 1.8 uA from two cascoded core units, so V is nearly flat over temperature along the project corners, and the sink source level is 0.135 V so that the sink gates stay above vss at ff_hot.

## Results

startup bench (schematic, signoff sim with sweeps/crossings.toml), ir_pa:

| tt | ss_cold | ff_hot | ss_cold_bcs | ff_hot_low | ff_hot_wcs |
|---|---|---|---|---|---|
| 101.0 | 91.5 | 117.9 | 116.9 | 116.4 | 90.4 |

That is -10.5 % to +16.8 % of the tt value, against +/-15 %, so the row is not met. The ratio of the highest to the lowest is 1.30, of which 1.22 is the resistor corner. The rest comes from the core running in moderate inversion, where its current times R grows with the current (bcs), and from tt lying below the middle of the corners. Over the full grid of the private sweep (sf and fs, 0 and 70 C at every process) Ir spans 78 to 132 pA.

## Attempts

1. The CTAT share varied from 300 to 550 um of resistor. The highest deviation stayed at +15.6 to +18 %, because the extremes are pairs of resistor corners at the same temperature.
2. A sink source level of 0.17 V with a 4 um follower gave -10.5 % to +14.4 %, but only because the stack feeding nref left saturation at ss, 0 C, 1.08 V (0.05 V across its top device). That fit depends on a device falling out of saturation, so it was not kept.
3. A current that does not scale as 1 / R would need a second resistor type or a MOS-only current reference, neither of which is in the block. A wider core unit (weak inversion) would remove the moderate-inversion share, at the cost of reworking the core and its start-up.
