# Magic lumps a net's diffusion onto one varactor, and counts the band capacitors' plate term twice

## Failure

In the completed extraction of the drawn ring, the varactor of s1n had as = 30.81 um2 and ps = 217.7 um, and the other five varactors as = 0 and ps = 0, where the schematic gives each source 2.16 um2 and 15.46 um. The varactor's body is its stage node, so s1n carried 41.9 fF of source and drain junction at the tt bias and each other stage node 8.4 fF. The difference, 31.7 fF, is junction that the silicon does not have, and it sat on one node of six. The third review measured 2.6% of frequency and a point of stage-1 duty from it on the ring alone at tt.

The same netlist held, between each stage node and the bottom plate of its band capacitors, 3.78 fF on the 5.85 um unit and 7.13 to 7.21 fF on the 8.27 um double. Magic gives the same kit cells extracted alone 3.49 and 6.63 fF between their plates, which the kit's cap_mim_m3_1 model already holds. So each band capacitor read about 5% too large in every band that switches it in. The review's note has the two figures the other way round (7.1 to 7.2 fF on the unit, 3.8 fF on the double), and the placed lines are 7 to 9% over the lone cells' terms, not twice.

## Cause

Magic's netlist gives every source and drain its own diffusion, except on a device whose source and drain are on one net. There Magic takes the two sides as one terminal and writes the net's whole diffusion of that class, every source, drain and tap of the class on the net, on the other terminal of the first such device, and nothing on the later ones. The six varactors have source and drain on VSS, each in an n-well of its own on a stage node, so the VSS lump of p-type diffusion (the twelve varactor sides, 25.89 um2, and 4.92 um2 of p+ taps) landed on the varactor of s1n. The earlier completion, scripts/ring_wells.tcl, copied Magic's device lines as they were. The D2S input copies and the dummies carry lumps of the same kind, harmless there because every terminal of those devices is on the net of the lump.

The plate term is Magic's coupling from the cell's top metal to its metal-3 bottom plate, which the kit's model of the capacitor already contains. The earlier completion kept it, since it parallels only the capacitors that a band switches in.

## Fix

`make pex` now extracts every leaf cell of the drawn ring alone in Magic (scripts/ring_cells.tcl), and the completion (scripts/ring_pex.tcl with scripts/completion.tcl) gives every source and drain the diffusion of its device's lone cell. A net may hold one lump, which must equal the diffusion of the net's devices and taps in that class; anything else that exceeds what its device draws stops `make pex`. The completion also takes the lone cell's plate term off the line between the two plates of every mim capacitor, and fails where that line is missing or smaller. doc/layout.md (Extraction and its completion) has the figures.

Every stage node now carries 10.22 fF of source and drain junction. The six stage nodes total 49.45 to 51.20 fF with the kick on s1p set apart, a spread of 3.5% that comes from wiring (doc/layout.md, Stage node capacitance). Bench coverage at tt now puts the chosen band 1 at 179.7 to 327.3 MHz, against 176.3 to 316.3 MHz before, and band 3 at 134.5 to 203.4 MHz, against 130.9 to 195.3 MHz. The corners and the duty rows have not been run again on this netlist. If the bottom of band 3 rises at ff_hot as it does at tt, the margin there falls under 3%.

## Runs

The earlier netlist is the one that `make layout pex` of the previous version wrote, and the new one is from `make layout pex` at this version. The junction sums of the earlier netlist are from the procedures of scripts/completion.tcl at the same bias. `tclsh scripts/ring_compare.tcl` on both netlists: the earlier one differs from the schematic in the source and drain areas of the six varactors and the four D2S input copies, the new one in none. `signoff run signoff/tileclock_ring.toml --only lvs,pex` on the new netlist. Bench coverage at tt, `signoff sim signoff/tileclock_ring.toml coverage --corner tt --out build/try/coverage_tt`, against the clean-clone CI run of the earlier netlist.
