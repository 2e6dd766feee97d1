# Front-end mismatch: recovery at one sample

The mismatch bench (20 fixed-seed samples at tt, schematic) met recovery in every sample with the CSA as it was before its start phase, the worst being 0.85 % (sample 9). In the CI run with the CSA that carries the start phase, sample 19 settled to 1.07 % of the 4 fC peak 3 us after the pulse, against 1.0 %, and the other 19 samples gave 0.08 to 0.9 %. Undershoot (at most 0.29 %) and INL (at most 0.29 %) were met in every sample.

## Placement stage against the Mz to Mf match

The leakage of the placement pair and its mirror output, whose drains the start phase adds to the input node, was the suspected cause. Two runs of the mismatch bench at tt (`signoff sim signoff/lunex.toml mismatch --corner tt`, schematic) separate it from the match of the copies. Both were made after the CSA was split into its drawn core and its start leaf. The split renames every device, so each sample draws a new mismatch and the 1.07 % case of sample 19 no longer exists.

| Run | Worst settle_pct | Sample 9 | Sample 16 | Sample 19 |
|---|---|---|---|---|
| cells as committed | 0.928 % | 0.748 % | stopped (timestep too small at 38.5 us) | 0.928 % |
| placement drains (XMxa, XMxm) removed from the input | 0.933 % | 0.749 % | 0.160 % | 0.933 % |

Every sample settles within 0.005 % of the same figure with and without the placement stage on the input, so its leakage does not set the recovery residue. The residue follows each sample's Mz to Mf match, as the plan's recovery budget expects (a 10 % ratio error leaves about 0.5 % of tail). In the committed cells the worst of the 20 new draws is 0.93 %, inside the row, with little margin. Undershoot (at most 0.23 %) and INL (at most 0.24 %) were met in every sample of both runs.

Sample 16 of the committed cells stopped with "timestep too small" at 38.5 us, 1.5 us after the 2 fC charge, with ngspice naming the node vbl. Which block made the step collapse was not looked into. The same sample ran with the placement drains removed. The run fails the three mismatch rows as not measured; it is listed in signoff/pending.

## With the extracted core

With csa_core extracted (capacitance only) the mismatch bench at tt (`signoff sim signoff/lunex.toml mismatch --corner tt`) ran all 20 samples. The extracted core holds each finger as a device of its own, so the draws differ again from both runs above. The worst figures were 0.52 % recovery (sample 6), 0.29 % undershoot (sample 19) and 0.21 % INL (sample 6), and the three rows are met.
