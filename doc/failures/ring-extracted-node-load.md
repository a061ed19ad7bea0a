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

Open. The ring and its bands are sized on the schematic. They are to be set again on the completed extraction, which the coverage row of the drawn ring judges at every corner.

## Runs

benches/ring.sp at tt on the schematic (configuration benches/blocks.toml) and on the completed extraction (a copy of that configuration with the ring's layout and extracted netlist), in build/layout/ring_tt_schematic and build/layout/ring_tt_extracted. Node capacitances from `make pex`.
