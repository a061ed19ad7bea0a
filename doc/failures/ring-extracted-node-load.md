# The drawn ring runs a quarter slower than its schematic

## Failure

On the completed extraction of the drawn ring, band 0 at tt spans 313.0 MHz (VC 0.2 V) to 154.8 MHz (VC 1.4 V), against 430.6 to 182.1 MHz on the schematic with its estimates. The fast end falls by 27%, and the band-0 tuning ratio falls from 2.36 to 2.02. Band 0 still covers 218 to 294 MHz at tt, by 6.5% at its fast end, but the slow corners lose what margin they had.

## Cause

Each stage node carries 52.9 to 56.3 fF of wiring and well junction in the completed extraction, against 22.6 fF in the schematic (3, 4 and 2 fF of wire estimates in the cell, ring and band, and 13.6 fF for the varactor well). For s2p, Magic gives 44.3 fF:

| Towards | fF |
|---|---|
| VSS, with 4.5 fF of varactor well area | 13.3 |
| the other five stage nodes, 3.7 fF of it to s2n | 12.4 |
| the two bottom plates of its band bank | 8.0 |
| vpw, vnw and FOOT | 5.5 |
| VDD | 3.8 |
| VC, the band pins and the rest | 1.3 |

The completion adds 9.2 fF of varactor well sidewall. The 8.0 fF to the bottom plates is metal 4 over the mim capacitors, which Magic counts although the capacitor's top electrode shields it, and it is off the node while its band is off, so band 0 does not see it. The coupling to the other stage nodes counts one to two times its value in the ring, since those nodes swing 60 to 180 degrees away from s2p. The rest is the node's spine (about 38 um of metal 3 from the varactor to the band bank), its bus track across the three columns and the local tracks, whose lengths follow the 20.8 um column that the plate holders and the double capacitors need.

## Status

Partly fixed in the layout. The band capacitors now sit right under the main pairs, the load and main-pair rows face the bus with their gates, so the input spines run about 3 um, and the cells stand at a 13.6 um pitch in place of 20.8 um, with the banks of stages 1 and 3 reached through equal jogs (doc/layout.md). The completed extraction now gives 44.3 to 46.6 fF a stage node, or 35.3 to 37.6 fF without the bottom-plate term of the band capacitors, against 54.1 to 57.5 and 45.0 to 48.3 fF before. Of that, 13.7 fF is the varactor well, so the wiring and device fringe come to about 22 to 24 fF against 9 fF in the schematic's estimates. The bus across the three cells is the largest part left.

Bench coverage at tt gives band 0 from 172.1 to 369.0 MHz (ratio 2.14), against 165.4 to 339.3 MHz (2.05) on the previous layout. ss_cold and ss_hot still reach only 243 and 239 MHz in band 0, and at ff_hot the chosen band keeps 0.5% of margin (4.0% before), so the ring and its bands are still to be set again on the completed extraction, which the coverage row of the drawn ring judges at every corner.

## Runs

benches/ring.sp at tt on the schematic (configuration benches/blocks.toml) and on the completed extraction (a copy of that configuration with the ring's layout and extracted netlist), in build/layout/ring_tt_schematic and build/layout/ring_tt_extracted. Node capacitances from `make pex`. The layout figures are from `make pex` (build/pex/tileclock_ring.spice, before and after), and bench coverage of signoff/tileclock_ring.toml at tt, ss_cold, ss_hot, ff_cold and ff_hot in build/layout/cov_tt, build/layout/cov_after, build/layout/cov_tt_before and build/layout/cov_corners_before.
