# Bias start-up: bias_ok before the current settles

The startup bench at tt (schematic, `signoff sim signoff/lunex.toml startup --corner tt`) shows bias_ok rising at 2.3 us while the unit sink current settles within 1 % only at 4.4 us on the 1 us ramp, and at 882 us against 965 us on the 1 ms ramp. The cause is that the current detector compares the core against 70 % of nominal, and the core passes 70 % well before it settles. On the slow ramp the current also follows the supply for about 65 us after the supply reaches 90 %, because the beta multiplier's output still depends on VDD through the start-up stack.

Not fixed yet. A fix is to delay the release of bias_ok until the current has held above a higher fraction for a fixed time, and to raise the supply rejection of the core with a cascoded PMOS side.
