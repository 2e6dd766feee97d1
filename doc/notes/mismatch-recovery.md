# Front-end mismatch: recovery at one sample

The mismatch bench (20 fixed-seed samples at tt, schematic) met recovery in every sample with the CSA as it was before its start phase, the worst being 0.85 % (sample 9). In the CI run with the CSA that carries the start phase, sample 19 settled to 1.07 % of the 4 fC peak 3 us after the pulse, against 1.0 %, and the other 19 samples gave 0.08 to 0.9 %. Undershoot (at most 0.29 %) and INL (at most 0.29 %) were met in every sample.

The settling 3 us after the pulse is the slow residue of the pole-zero cancellation, set by the match of the Mz copies to Mf and of Cz to Cf. A likely cause, not checked by any run, is the leakage of the placement pair and its mirror output, whose drains the start phase adds to the input node: it changes the current that Mf carries at rest, and with it the reset time constant that the copies must match. No fix has been made. The row is listed in signoff/pending.
