# Ring core layout

The ring core tileclock_ring is drawn by layout/tileclock_ring.tcl, a Magic script that places the kit's device generators (sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8 and sky130_fd_pr__cap_mim_m3_1) and draws the wiring by hand. Every size comes from the tables at the top of the script, so a change of size in ip/ is one line there, and LVS against ip/ catches any drift. `make layout` writes build/layout/tileclock_ring.gds and the well table beside it, and `make pex` writes the completed netlist build/pex/tileclock_ring.spice that signoff simulates. The block is 120.1 by 102.3 um (12 283 um2).

![ring layout](plots/ring_layout.png)

The plot is drawn from the GDS by scripts/layout_png.py (`make layout_png`).

## Floorplan

The three cells stand in the middle of the block at a pitch of 13.6 um, and their band banks sit below them at a pitch of 22.4 um, the width that two double capacitors and two pairs of holders need side by side. Bank 2 lies under cell 2, and banks 1 and 3 lie 8.8 um further out. The footer and the supply and band spines are in a 13 um block on the left, with the start kick beside cell 1. The well bias generator is on the right, and the four well bypass capacitors fill the bottom row. From the top, a stage holds:

| Row | Contents | Well |
|---|---|---|
| varactors | M3 and M4, gates on VC | one n-well each, on its stage node |
| loads | M5 to M10 and two dummies, gate contacts towards the bus | VNW, shared by the three stages and the generator's p-channel devices |
| bus | the six stage nodes, 1 um apart | |
| main pairs | M1, M2 and two dummies, gate contacts towards the bus | VPW over deep n-well, shared with the generator's replica and mirror |
| band capacitors | double over unit, N side left and P side right | |
| holders | the four long p-channel plate holders | n-well on VDD |
| switches | the four band switches and the D2S input copies (stages 1 and 2) | substrate |

The row of loads lies inside two guard rings, and the row of main pairs inside the deep n-well ring (Guard rings). Between the rows run channels of horizontal metal 2 tracks at a 0.6 um pitch. Each terminal reaches its track by a short vertical metal 1 stub, and vertical metal 3 spines join the tracks of one net, so no two nets cross on one layer.

The load and main-pair rows face the bus with their gate contacts, so the gates sit in the channels next to the bus (B1 above it, B2 below it) and every input spine runs about 3 um, from that channel to the bus. The drains go to the channels on the far side of each row (A above the loads, C1 below the main pairs), which the stage spine crosses anyway. The diode loads tie gate to drain inside the row and need one stub a finger.

A stage spine runs from the varactor's tap channel down through its cell to channel J, lands by a via on the top metal of the double capacitor, and continues in metal 4 over the two top plates, which are the node already, down to channel D. There the holders' sources and the D2S copy's gate join it. No stage-node wire crosses a bottom plate or a capacitor of another net. The capacitors sit straight under the main pairs, because a mim capacitor needs no spacing to the deep n-well, and they keep the holders' n-well 4.5 um from it. The spines of stages 1 and 3 reach their banks through horizontal jogs in channel J, of the same length for both outputs of a stage.

In every cell the input spines lie nearest the centre (main inputs at 0.6 um, auxiliary inputs at 1.4 um) and the stage spines outside them (2.2 um). The outer cells' input spines end the bus tracks, so this keeps every bus track short.

The bus runs in phase order (s1p, s2p, s3p, s1n, s2n, s3n), so neighbouring tracks are 60 degrees apart and no complementary pair is adjacent. In the channels the output tracks lie next to the rows. In B1 and C1 a well or footer track lies between the two outputs, and the output whose stubs cross more tracks alternates from channel to channel, so the two outputs of a stage carry nearly the same wiring. In channel A the two outputs' drain segments lie on the two halves of the row and share the track nearest it.

## Matching

Each finger is its own generator instance with its own diffusion, so the order of fingers is free.

| Pair | Order along the row |
|---|---|
| M1, M2 (two fingers each) | dummy, M1, M2, M2, M1, dummy |
| M5, M10 and the loads M6 to M9 | dummy, M6, M9, M5, M7, M8, M10, M9, M6, dummy |
| M3, M4 | mirrored wells either side of the cell centre |

The right half of every row is a mirror image of the left. Dummies have gate, source and drain on their own well (vnw or vpw), so they draw no junction current and LVS drops them. A width whose half is off the 0.005 um grid is split into fingers on the 0.01 um grid, the last finger taking the rest.

The auxiliary inputs take the stage two back from the bus. For each stage the script puts AUXP and AUXN on the two channel tracks that give their spines the same length to the bus, and the spines and local tracks are mirror images, so the two wires are of equal length. The main inputs take their tracks by the same rule.

## Wells

| Well | Net | Taps |
|---|---|---|
| varactor n-well, one per stage node | s1p to s3n | an n-tap strip under the varactor, tied to the node |
| loads' n-well | vnw | n-tap columns at both ends of every row |
| p-well over deep n-well | vpw | p-tap columns at both ends of every row, inside the ring |
| deep n-well and its n-well ring | VDD | the kit's ring with metal 1, tied to VDD on every side |
| guard ring around VNW | VDD | an n-tap ring with metal 1 |
| holders' and pull-ups' n-wells | VDD | n-tap columns |
| substrate | VSS | p-tap columns beside every n-channel group, and a p-tap ring around VNW |

The deep n-well is drawn by the kit's sky130::deep_nwell_draw. In Magic the p-well inside it is a node of its own, and the extracted netlist has every main pair, replica and mirror body on vpw. The n-wells keep 4.5 um from the deep n-well (nwell.7). The bus and channels B1 and B2 fill that space above it, and channels C1 and J with the band capacitors below it.

## Guard rings

A power-management chip injects microamperes to milliamperes into the substrate. A current drawn out of VNW, or pushed into VPW, raises the forward bias of that well and turns on its parasitic bipolar (p+ source, VNW and substrate, or n+ source, VPW and deep n-well). Three rings keep the carriers of the substrate away from the two wells.

| Ring | Net | Drawn as | Tied |
|---|---|---|---|
| p-tap ring around VNW | VSS | p tap 0.41 um wide, 0.155 um outside VNW, with contacts and li all round | to the VSS track of channel Ch1 at both short sides and by a strap in every gap between the rows that share VNW (six places) |
| n-well ring around the p-tap ring | VDD | n-well 0.9 um wide, at least 1.27 um from VNW, with an n tap, contacts and li all round | to the VDD track of channel A at both short sides and by a strap in every gap (six places), and to the deep n-well ring by five straps |
| deep n-well ring | VDD | the kit's n-well ring and n tap (sky130::deep_nwell_draw) | down to a VDD track in channel C1 in every gap between the main pairs and at both lower corners (six places), up to the n-well ring above in every gap and at the upper right corner (five places), and to the ring track in the middle of the left side |

The p-tap ring holds the substrate around VNW at VSS and takes the holes that the parasitic pnp of the loads and other injectors put into it. Electrons, the minority carriers of the substrate, pass under a p tap. An n-well at VDD collects them, so the n-well ring outside the p-tap ring takes the electrons that would otherwise reach VNW and draw current out of it. The deep n-well collects electrons itself and shields VPW from the substrate, and its ring keeps it at VDD while it does.

No p-tap ring is drawn outside the deep n-well ring. It would collect holes, and holes cannot reach VPW through a deep n-well held at VDD. The substrate around the deep n-well is held at VSS by the lower side of the p-tap ring above it, the footer taps on its left and the taps of the substrate row of the generator on its right.

Every ring is continuous in its diffusion and li. The stubs of the rows inside a ring cross its long sides in metal 1, so the metal 1 of a ring runs only where no stub crosses, and keeps 0.5 um from each crossing stub to keep the coupling of the stage nodes to the rings low. Each strap lands on a contact of every ring of its net that it crosses. The long sides of the rings cross the three stages alike, and the straps stand in the gaps between the rows at the same distance from each stage, so no ring lies nearer the wiring of one stage than of another. The long sides of the n-well ring run where no stub crosses (between channels A and Ch1, and between the bus and channel B1), and the deep n-well ring carries its own VDD track in channel C1, next to the VSS track. The rings follow the well and the rows in the script, so a change of the rows of the generator moves them with it.

Substrate injectors (power switches and their drivers, ESD structures, and any junction that can be forward-biased into the substrate) must be placed at least 50 um from the outline of the block, and should carry their own guard rings. Electrons injected into the p substrate diffuse tens of micrometres before they recombine. The rings collect most of those that come near, but not those that pass deeper than the n-well, so distance is what lets most of them recombine or reach other taps first. The 50 um is a layout rule of this block, not a measured or simulated figure.

## Ports

Every port is labelled on metal 2 in the top cell, and the internal wells carry labels vnw and vpw.

| Port | Place |
|---|---|
| VC | the top track, left end |
| BAND0, BAND1 | the holders' gate tracks, left block |
| RING_EN | the footer's gate track in channel B2, left end |
| S3P, S3N | their bus tracks, in the stage 3 cell |
| VDD, VSS | supply tracks at the left block's spines |

## Extraction and its completion

Magic extracts each n-well only as 120 aF/um2 of area capacitance to the substrate, with no sidewall and no well diode, and the p-well over deep n-well as 120 aF/um2 to the deep n-well. scripts/ring_wells.tcl takes Magic's netlist (from `signoff extract`, build/extracted/tileclock_ring.spice) and the well table that the drawing script writes (build/layout/tileclock_ring.wells), and adds each junction as a capacitor between its two nets. The value is the kit's junction capacitance at the running bias, area plus edge, less the area part that Magic already holds. The kit's figures are those of its parasitic diode models sky130_fd_pr__model__parasitic__diode_ps2nw, _pw2dn and _ps2dn. The bias is the tt operating point of bench cellop (stage nodes at 0.89 V, vnw 0.44 V under VDD, vpw at 0.15 V).

The kit's parasitic diodes themselves can't go in. signoff matches the given netlist against the schematic device by device, and a diode that the schematic lacks fails the match.

Figures from `make pex` at this version:

| Junction | Area (um2) | Edge (um) | Kit at bias (fF) | Magic (fF) | Added (fF) |
|---|---|---|---|---|---|
| varactor well to substrate, each stage node | 43.6 | 27.5 | 15.20 | 5.23 | 9.97 |
| vnw to substrate | 111.2 | 126.4 | 59.86 | 13.34 | 46.53 |
| vpw to deep n-well (VDD) | 243.3 | 130.8 | 95.38 | 29.19 | 66.19 |
| deep n-well to substrate | 382.2 | 142.2 | 101.04 | 45.87 | 55.18 |
| holders' n-well to substrate | 80.2 | 132.8 | 57.80 | 9.62 | 48.18 |
| pull-ups' n-well to substrate | 338.2 | 75.1 | 46.48 | 40.59 | 5.89 |
| guard ring around VNW to substrate | 132.8 | 295.0 | 126.25 | 15.93 | 110.32 |

## Stage node capacitance

Each stage node's capacitance to every other net, summed over the capacitors of Magic's netlist (build/extracted/tileclock_ring.spice) and of the completed netlist (build/pex/tileclock_ring.spice) written by `make layout pex` at this version, is given below. The varactors and band capacitors are devices, not capacitors of the netlist, and are not in these sums.

| Node | Magic (fF) | Completed (fF) |
|---|---|---|
| s1p | 42.5 | 52.5 |
| s1n | 41.7 | 51.7 |
| s2p | 40.0 | 49.9 |
| s2n | 40.4 | 50.4 |
| s3p | 40.1 | 50.1 |
| s3n | 40.8 | 50.7 |

The completion adds 10.0 fF of varactor well junction to every node. The guard rings add 0.6 to 0.8 fF a node against the layout of commit e43f57d (Magic 39.4 to 41.9 fF, same method), most of it to VDD. It comes from the stubs that cross the rings and from the n-well ring beside the top bus track (s3n) and channel Ch1, which is why s3n gains the most. The main pair at 4.9 um and the wider band banks, which widen the column from 20.8 to 22.4 um and lengthen the bus, add about 4 fF a node against the layout of commit 093e50f (Magic 35.1 to 37.4 fF, completed 44.3 to 46.6 fF, same method). s1p also carries the start kick and its bottom-plate strip, and the longest bus track.

The bottom-plate term (about 9 fF) lies inside the kit's capacitor cell. Magic counts the cell's own top metal 4 over its metal 3 bottom plate, although the mim top electrode lies between them. A lone 7.35 um cap_mim_m3_1 cell extracted by Magic carries 5.3 fF between its plates (about 5% of the capacitor). The term parallels the band capacitors, and a band that is off keeps it off the node, so the completion leaves it as Magic gives it.

## Tuning range

Bench coverage on the completed extraction (signoff/tileclock_ring.toml, in the clean-clone CI run of commit e43f57d, before the guard rings) gives band 0 at tt from 213.3 to 454.0 MHz (tuning ratio 2.13). The corners, with the well bias of tileclock_bias in place:

| Corner | Band 0 (MHz) | Band 3 (MHz) | Chosen band | Chosen band's range (MHz) | Margin (%) |
|---|---|---|---|---|---|
| tt | 213.3 to 454.0 | 130.9 to 195.3 | 1 | 176.3 to 316.3 | 7.58 |
| ss_cold | 150.8 to 303.5 | 87.7 to 125.1 | 0 | 150.8 to 303.5 | 3.24 |
| ss_hot | 145.2 to 304.3 | 84.1 to 121.2 | 0 | 145.2 to 304.3 | 3.52 |
| ff_cold | 309.1 to 651.7 | 200.0 to 305.9 | 3 | 200.0 to 305.9 | 4.05 |
| ff_hot | 332.6 to 654.7 | 210.8 to 310.3 | 3 | 210.8 to 310.3 | 3.29 |

The goal of at least 3% holds at every corner; the slow corners are held by the top of band 0 and the fast ones by the bottom of band 3 (doc/failures/ss-cold-band-coverage.md, doc/failures/ff-hot-tuning-ratio.md).

With the guard rings, `signoff sim signoff/tileclock_ring.toml coverage --corner tt --out build/try/cov_tt` gives band 0 at tt from 208.1 to 429.3 MHz, and the search chooses band 0 with 4.54% margin. Most of that fall does not come from the wiring of the rings. Magic puts the diffusion of the p-tap ring on the source of the s1n varactor, and the completion passes it on (doc/failures/guard-ring-varactor-lump.md). The other corners were not run on this layout.

## Sign-off

signoff/tileclock_ring.toml names the layout, the schematics in ip/ and the completed netlist as the ring's extraction. `make pex` runs `signoff extract` with `-D completed=`, which leaves that key empty so that Magic's own netlist comes out. The planted fault tests/faults/band_switch_contact.patch drops the drain contact of the double band switch, and LVS of the ring fails.
