# Ring core layout

The ring core tileclock_ring is drawn by layout/tileclock_ring.tcl, a Magic script that places the kit's device generators (sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8 and sky130_fd_pr__cap_mim_m3_1) and draws the wiring by hand. Every size comes from the tables at the top of the script, so a change of size in ip/ is one line there, and LVS against ip/ catches any drift. `make layout` writes build/layout/tileclock_ring.gds and the well table beside it, and `make pex` writes the completed netlist build/pex/tileclock_ring.spice that signoff simulates. The block is 114.3 by 99.3 um.

![ring layout](plots/ring_layout.png)

The plot is drawn from the GDS by scripts/layout_png.py (`make layout_png`).

## Floorplan

The three stages stand side by side in columns of 20.8 um, each with its band bank below it. The footer, the start kick, the supply and band spines and most ports are in a 13 um block on the left. The well bias generator is on the right, and the four well bypass capacitors fill the bottom row. From the top, a column holds:

| Row | Contents | Well |
|---|---|---|
| varactors | M3 and M4, gates on VC | one n-well each, on its stage node |
| loads | M5 to M10 and two dummies | VNW, shared by the three stages and the generator's p-channel devices |
| bus | the six stage nodes, 1 um apart | |
| main pairs | M1, M2 and two dummies | VPW over deep n-well, shared with the generator's replica and mirror |
| holders | the four long p-channel plate holders | n-well on VDD |
| switches | the four band switches and the D2S input copies (stages 1 and 2) | substrate |
| band capacitors | unit over double, N side left and P side right | |

Between the rows run channels of horizontal metal 2 tracks at a 0.6 um pitch. Each terminal reaches its track by a short vertical metal 1 stub, and vertical metal 3 spines join the tracks of one net, so no two nets cross on one layer. The spine of a stage node runs from its varactor's tap down to the band bank, where metal 4 takes it over both top plates. The bottom plates leave their capacitors on metal 4 and drop to their switches at the bank's channel.

The bus runs in phase order (s1p, s2p, s3p, s1n, s2n, s3n), so neighbouring tracks are 60 degrees apart and no complementary pair is adjacent. In the channels of a stage, a static track (VDD, VSS, vnw or vpw) lies between the two outputs of the stage. The output whose stubs cross more tracks alternates from channel to channel, so the two outputs of a stage carry nearly the same wiring.

## Matching

Each finger is its own generator instance with its own diffusion, so the order of fingers is free.

| Pair | Order along the row |
|---|---|
| M1, M2 (two fingers each) | dummy, M1, M2, M2, M1, dummy |
| M5, M10 and the loads M6 to M9 | dummy, M6, M9, M5, M7, M8, M10, M9, M6, dummy |
| M3, M4 | mirrored wells either side of the column centre |

The right half of every row is a mirror image of the left. Dummies have gate, source and drain on their own well (vnw or vpw), so they draw no junction current and LVS drops them. A width whose half is off the 0.005 um grid is split into fingers on the 0.01 um grid, the last finger taking the rest (M6 is drawn as 0.65 and 0.66 um).

The auxiliary inputs take the stage two back from the bus. For each stage the script puts AUXP and AUXN on the two channel tracks that give their spines the same length to the bus, and the spines and local tracks are mirror images, so the two wires are of equal length. The main inputs take their tracks by the same rule.

## Wells

| Well | Net | Taps |
|---|---|---|
| varactor n-well, one per stage node | s1p to s3n | an n-tap strip under the varactor, tied to the node |
| loads' n-well | vnw | n-tap columns at both ends of every row |
| p-well over deep n-well | vpw | p-tap columns at both ends of every row, inside the ring |
| deep n-well and its n-well ring | VDD | the kit's ring, tied to VDD on its left side |
| holders' and pull-ups' n-wells | VDD | n-tap columns |
| substrate | VSS | p-tap columns beside every n-channel group |

The deep n-well is drawn by the kit's sky130::deep_nwell_draw. In Magic the p-well inside it is a node of its own, and the extracted netlist has every main pair, replica and mirror body on vpw. The n-wells keep 4.5 um from the deep n-well (nwell.7), which the bus and channel rows fill.

## Ports

Every port is labelled on metal 2 in the top cell, and the internal wells carry labels vnw and vpw.

| Port | Place |
|---|---|
| VC | the top track, left end |
| BAND0, BAND1 | the holders' gate tracks, left block |
| RING_EN | the footer's gate track, left end |
| S3P, S3N | their bus tracks, in the stage 3 column |
| VDD, VSS | supply tracks at the left block's spines |

## Extraction and its completion

Magic extracts each n-well only as 120 aF/um2 of area capacitance to the substrate, with no sidewall and no well diode, and the p-well over deep n-well as 120 aF/um2 to the deep n-well. scripts/ring_wells.tcl takes Magic's netlist (from `signoff extract`, build/extracted/tileclock_ring.spice) and the well table that the drawing script writes (build/layout/tileclock_ring.wells), and adds each junction as a capacitor between its two nets. The value is the kit's junction capacitance at the running bias, area plus edge, less the area part that Magic already holds. The kit's figures are those of its parasitic diode models sky130_fd_pr__model__parasitic__diode_ps2nw, _pw2dn and _ps2dn. The bias is the tt operating point of bench cellop (stage nodes at 0.89 V, vnw 0.44 V under VDD, vpw at 0.15 V).

The kit's parasitic diodes themselves can't go in. signoff matches the given netlist against the schematic device by device, and a diode that the schematic lacks fails the match.

Figures from `make pex` at this version (Magic's netlist of the drawn ring, completed):

| Junction | Area (um2) | Edge (um) | Kit at bias (fF) | Magic (fF) | Added (fF) |
|---|---|---|---|---|---|
| varactor well to substrate, each stage node | 37.5 | 25.1 | 13.70 | 4.50 | 9.20 |
| vnw to substrate | 119.8 | 136.0 | 64.42 | 14.38 | 50.04 |
| vpw to deep n-well (VDD) | 174.8 | 137.7 | 80.34 | 20.98 | 59.36 |
| deep n-well to substrate | 321.0 | 149.2 | 102.94 | 38.52 | 64.42 |
| holders' n-well to substrate | 76.2 | 126.4 | 55.01 | 9.15 | 45.87 |
| pull-ups' n-well to substrate | 338.2 | 75.1 | 46.48 | 40.59 | 5.89 |

Wiring capacitance of each stage node, summed over all its capacitors in the same run:

| Node | Magic (fF) | Completed (fF) |
|---|---|---|
| s1p | 47.1 | 56.3 |
| s1n | 45.4 | 54.6 |
| s2p | 44.3 | 53.5 |
| s2n | 45.4 | 54.6 |
| s3p | 43.8 | 53.0 |
| s3n | 44.6 | 53.8 |

s1p carries the start kick and its wire. The dummies sit next to the N side's fingers (M6 and M1), which puts up to 1.1 fF more on each N node, mostly towards vnw and vpw.

Of Magic's figure, 7.9 fF per node lies between the node and its two bottom plates. Magic counts metal 4 over the mim capacitor as metal 4 over metal 3 (84 aF/um2 and its edge), although the capacitor's top electrode shields it, so that part parallels the band capacitors, about 6% of their value, and is not on the node while a band is off. The completion leaves it as Magic gives it.

## Sign-off

signoff/tileclock_ring.toml names the layout, the schematics in ip/ and the completed netlist as the ring's extraction. `make pex` runs `signoff extract` with `-D completed=`, which leaves that key empty so that Magic's own netlist comes out. The planted fault tests/faults/band_switch_contact.patch drops the drain contact of the double band switch, and LVS of the ring fails.
