# Layout: buried layer around the well ties

The first DRC run of the drawn CSA core, in the kit's KLayout deck through `signoff run signoff/csa.toml --only drc`, found 20 NBL.a errors, one NBL.c error and 20 M1.e errors.

The deck derives an n-buried layer from every n-well wider than 3 um, inset by 1 um, and adds the nBuLay that the ntap1 PCell draws 0.24 um around its diffusion. Where the well boxes ended close to a tie, the two shapes left slivers narrower than 1 um (NBL.a). Between the out well and the vout_ref well the buried layers came within 3.2 um (NBL.c).

Each n-well now runs 1.3 um past its outer ties, so the derived layer covers the tie's own nBuLay, and wells of different nets are 4.5 um apart. The gate strap of every transistor was moved from 0.2 um to 0.25 um above its drain bus, because a 0.4 um strap is a wide line under M1.e. The next run had no error.
