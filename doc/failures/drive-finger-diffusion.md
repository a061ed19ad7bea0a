# The drive's multi-finger devices carry about twice the schematic's drain and source area

## Failure

`tclsh scripts/ring_compare.tcl build/pex/tileclock_ring.spice` exits with 1 on the drawn well drive. Every device has the schematic's width, but five differ in the diffusion area on one or both of their nets:

| Device | Fingers | Net | Schematic (um2) | Drawn (um2) |
|---|---|---|---|---|
| xclampn | 120 x 5 um | VDD | 88.45 | 174 |
| | | vnw | 87 | 174 |
| xfollower | 162 x 0.43 and 0.42 um | fold | 10.01 | 20.01 |
| | | pwd | 10.13 | 20.01 |
| xshunt | 10 x 1 um | vpw | 1.45 | 2.9 |
| | | VSS | 1.74 | 2.9 |
| xjoin | 10 x 2 um | vpw | 3.48 | 5.8 |
| | | pwd | 2.9 | 5.8 |
| xrestore | 2 x 1 um | rsup | 0.29 | 0.58 |

## Cause

ip/tileclock_bias.spice gives these devices nf and the areas of shared diffusion, in which two neighbouring fingers share the strip between them. The ring's drawing makes every finger its own generator cell with its own diffusion, as it does for the stage devices, and the completion gives every finger the diffusion of its lone cell, so each strip is drawn twice. The other multi-finger devices of the ring (the main pairs, the diode loads, the footer) have schematics written for separate fingers, and only their perimeters differ.

## Fix

Open. The completed netlist keeps the drawn areas, so every bench on the extraction sees them. On xclampn the larger source junction sits on VDD in the forward-biased n-well. On the follower the drain junction on fold grows from 24 to 39 fF at the tt bias, which is part of drawn-follower-fold-margin.md. Either the schematic gives these devices the areas of separate fingers, or the drawing shares diffusion between fingers, which the completion does not yet accept (it needs one device in each lone cell).

## Runs

`make layout pex`, then `tclsh scripts/ring_compare.tcl build/pex/tileclock_ring.spice`.
