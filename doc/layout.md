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

`make pex` writes the netlist that signoff simulates, build/pex/tileclock_ring.spice. `signoff extract` first gives Magic's flat netlist of the drawn ring (build/extracted/tileclock_ring.spice). scripts/ring_cells.tcl then runs in Magic on the same GDS. It extracts every leaf cell alone, with the settings of signoff's extraction, and extracts the ring once more with the devices' source, drain and channel erased, which leaves each net's tap diffusion. Last, scripts/ring_pex.tcl, with the procedures of scripts/completion.tcl, corrects Magic's netlist in the three ways below, prints what it changed and writes the node table build/pex/tileclock_ring.nodes. It exits non-zero, and `make pex` stops, when a line of Magic's netlist or of a lone cell's cannot be read, when a device has no lone cell of its model, width and length or two such cells differ, and when one of the checks below fails.

### Source and drain diffusion

Every finger is its own generator cell, so the diffusion drawn under a device is that of its cell extracted alone. Magic gives each source and drain its own diffusion, except on a device whose source and drain are on one net. There it writes the net's whole diffusion of that class on one terminal and nothing on the others. Magic's class holds the taps as well (p+ taps with the p-channel diffusion, n+ taps with the n-channel diffusion), so the lump is every source, drain and tap of the class on the net. The completion gives every terminal its lone cell's area and perimeter. It accepts at most one lump on a net, and only if the lump equals the diffusion of the net's devices and taps in that class (within 0.01% and 0.001 um2 or um). Any other terminal must carry exactly its own diffusion or none, so a terminal with more than is drawn under its device fails, and so does a net whose terminals hold less than its devices draw.

Figures from `make pex` at this version:

| Net | Class | Magic's lump (um2, um) | Placed on | Taps in it (um2, um) | Magic's total on the net (um2, um) | Completed (um2, um) |
|---|---|---|---|---|---|---|
| VSS | p-channel | 30.81, 217.7 | source of the s1n varactor | 4.92, 32.2 | 43.76, 310.5 | 25.89, 185.5 on 12 terminals |
| VSS | n-channel | 15.53, 125.7 | source of the D2S input copy on s1p | 0, 0 | 29.90, 241.0 | 15.53, 125.7 on 32 terminals |
| vpw | n-channel | 9.19, 72.1 | a main-pair dummy | 0, 0 | 14.12, 111.3 | 9.19, 72.1 on 15 terminals |
| vnw | p-channel | 2.11, 22.1 | a load dummy | 0, 0 | 3.22, 33.8 | 2.11, 22.1 on 13 terminals |

Only the first lump loads a circuit node. The varactor's body is its stage node, so the lump put 31.7 fF of junction at the tt bias on s1n alone (doc/failures/extraction-junction-lumping.md). The other three sit on devices whose terminals are all on the net of the lump, or on VSS in the substrate, where the junction is shorted.

### Mim plate terms

Magic adds between the two plates of every cap_mim_m3_1 a capacitance that the kit's model already holds. The completion takes from the capacitor line between the two plate nets the term that Magic gives the same cell extracted alone, summed over the mims that share the two nets, and fails when that line is missing or smaller than the term. Figures from `make pex` at this version:

| Capacitor | Size (um) | Lone cell's term (fF) | Magic's line (fF) | Left (fF) |
|---|---|---|---|---|
| band unit, each stage node to its plate | 5.85 | 3.49 | 3.78 | 0.30 |
| band double, each stage node to its plate | 8.27 | 6.63 | 7.13 to 7.21 | 0.49 to 0.58 |
| start kick, RING_EN to s1p | 2 | 0.51 | 0.60 | 0.09 |
| ramp, VDD to vpw and vnw to VSS | 12 | 13.41 | 57.66 and 60.74 | 44.25 and 47.33 |
| bypass, VDD to vnw and vpw to VSS | 24 | 51.08 | 66.08 and 76.81 | 15.00 and 25.73 |

On a band capacitor Magic's placed line is 7 to 9% over the lone cell's term. The rest, 0.3 to 0.6 fF, is taken as coupling of the node's other wiring to the bottom plate (the stage spine runs on in metal 4 across both capacitors), and it stays. The lines of the ramp and bypass capacitors also hold the wiring and well coupling of their nets.

### Well junctions

Magic extracts each n-well only as 120 aF/um2 of area capacitance to the substrate, with no sidewall and no well diode, and the p-well over deep n-well as 120 aF/um2 to the deep n-well. The completion takes the well table that the drawing script writes (build/layout/tileclock_ring.wells) and adds each junction as a capacitor between its two nets. The value is the kit's junction capacitance at the running bias, area plus edge, less the area part that Magic already holds. The kit's figures are those of its parasitic diode models sky130_fd_pr__model__parasitic__diode_ps2nw, _pw2dn and _ps2dn. The kit's parasitic diodes themselves can't go in, because signoff matches the given netlist against the schematic device by device, and a diode that the schematic lacks fails the match.

The bias is that of every extraction so far: stage nodes at 0.89 V, vnw 0.44 V under VDD and vpw at 0.15 V, from an earlier run of bench cellop at tt. Bench cellop now gives 0.835 V, 0.472 V under VDD and 0.172 V (`signoff sim benches/blocks.toml cellop --corner tt`), at which each stage node would carry 0.3 fF more of well and source and drain junction.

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

### Against the schematic

`tclsh scripts/ring_compare.tcl build/pex/tileclock_ring.spice` sums the fingers of each device of ip/tileclock_ring.spice and its children in the completed netlist and compares them. Every schematic device is there with its width and with the schematic's source and drain area on each net, and every mim capacitor has the schematic's size. The twelve dummies (six main-pair and six load fingers, every terminal on vpw or vnw) are the only devices that the schematic lacks. Perimeters agree on the devices of one finger. A device drawn as several fingers has 0.58 um more perimeter on each net for each finger after the first, because every finger has its own diffusion ends: the main pairs (10.96 against 10.38 um), the diode loads (3.44 against 2.86 um), the p-well mirror (4.56 against 3.98 um) and the footer (33.48 against 30.58 um). The completed netlist keeps the drawn values.

`signoff run signoff/tileclock_ring.toml --only lvs,pex` passes on this netlist (94 devices and 8 ports match), which holds 932.8 fF of capacitor lines against 841.3 fF in Magic's netlist.

## Stage node capacitance

`make layout pex` at this version writes the table below (build/pex/tileclock_ring.nodes). For each node it gives the capacitor lines of Magic's netlist, those of the completed netlist (well junctions added, plate terms taken out), the source and drain junctions at the tt bias, and the sum of the last two. The junctions are those of every source and drain on the node, and of every source and drain in a well or body that is the node (the varactors on their stage nodes, the loads on vnw, the main pairs on vpw). A junction between a net and itself is left out, and gate and mim device capacitance are not in the table. The junction parameters of nfet_01v8 and pfet_01v8 are read from the kit's $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice, with the parameters of section tt of sky130.lib.spice, and enter BSIM4's area, isolation-edge and gate-edge terms, linear in forward bias. At the models' 30 C these give ngspice's own junction capacitance of a lone device to four digits (two cases are in tests/cases/completion.test), and the 3 K down to tt changes them by under 0.3%. Besides the bias above, the footer node is at 0.027 V and the generator's replica nodes at 1.34 and 0.51 V (bench cellop at tt).

| Node | Magic (fF) | Completed (fF) | Junctions (fF) | Total (fF) |
|---|---|---|---|---|
| s1p | 41.88 | 41.22 | 10.22 | 51.44 |
| s1n | 41.13 | 40.98 | 10.22 | 51.20 |
| s2p | 39.38 | 39.23 | 10.22 | 49.45 |
| s2n | 39.79 | 39.63 | 10.22 | 49.86 |
| s3p | 39.53 | 39.38 | 10.22 | 49.60 |
| s3n | 39.99 | 39.84 | 10.22 | 50.06 |
| VC | 21.17 | 21.17 | 0 | 21.17 |
| vnw | 149.00 | 131.04 | 24.09 | 155.13 |
| vpw | 164.20 | 165.89 | 38.08 | 203.97 |

With the start kick on s1p set apart (its lone cell's bottom plate holds 0.76 fF to the substrate, and 0.09 fF of its line to RING_EN is left), s1p carries 50.58 fF. The six stage nodes then span 49.45 fF (s2p) to 51.20 fF (s1n), 3.5%, so they do not agree within 3%. The junctions are the same on all six, and the difference is in the wiring. The completed netlist's lines of each node, by the net at their other end (fF):

| Towards | s1p | s1n | s2p | s2n | s3p | s3n |
|---|---|---|---|---|---|---|
| VSS, varactor well junction | 9.97 | 9.97 | 9.97 | 9.97 | 9.97 | 9.97 |
| VSS, the rest | 12.47 | 11.68 | 10.77 | 10.97 | 11.01 | 11.29 |
| the other stage nodes | 8.57 | 9.13 | 8.95 | 8.45 | 9.32 | 7.79 |
| vpw | 1.80 | 2.27 | 1.34 | 2.34 | 1.01 | 2.72 |
| vnw | 1.41 | 1.80 | 1.40 | 1.82 | 1.40 | 2.05 |
| foot | 2.35 | 1.68 | 2.35 | 1.68 | 2.22 | 1.61 |
| VDD | 2.58 | 2.52 | 2.53 | 2.52 | 2.53 | 2.55 |
| VC, band pins, band plates and RING_EN | 2.07 | 1.92 | 1.91 | 1.88 | 1.91 | 1.86 |

s1n carries 1.75 fF more than s2p: 0.91 fF more to VSS, 0.93 fF more to vpw and 0.40 fF more to vnw, against 0.67 fF less to foot. Two patterns make it. The stage-1 wiring carries more to VSS than that of stages 2 and 3 (s1p 0.9 fF more than s2p besides the kick, s1n 0.7 fF more than s2n). Within each stage, the n-side output's track in channel C1 lies next to the vpw track, which the p-side output's does not, and the n-side nodes carry 0.5 to 1.7 fF more to vpw, while the p-side nodes carry about 0.6 fF more to foot. VSS, vpw, vnw and foot are quiet, so these lines load the nodes in full.

## Tuning range

Bench coverage on the completed extraction with the source and drain diffusion of each device and without the mim plate terms, at tt (`signoff sim signoff/tileclock_ring.toml coverage --corner tt --out build/try/coverage_tt`), gives these bands. The column before is the clean-clone CI run on the previous completion, which kept Magic's lumps and plate terms.

| Band at tt | Before (MHz) | Now (MHz) |
|---|---|---|
| 0 | 213.3 to 454.0 | 215.8 to 466.3 |
| 1, chosen | 176.3 to 316.3 | 179.7 to 327.3 |
| 2 | | 153.4 to 249.9 |
| 3 | 130.9 to 195.3 | 134.5 to 203.4 |

The margin at tt rises from 7.58 to 11.32%. Every band moves up, the fast ends by 2.7 to 4.1% and the slow ends by 1.2 to 2.7%, since the 31.7 fF lump is gone from s1n and each band capacitor that is switched in carries 3.5 or 6.6 fF less of plate term. The corners have not been run on this completion. The table below is from the CI run on the previous one, with the well bias of tileclock_bias in place:

| Corner | Band 0 (MHz) | Band 3 (MHz) | Chosen band | Chosen band's range (MHz) | Margin (%) |
|---|---|---|---|---|---|
| tt | 213.3 to 454.0 | 130.9 to 195.3 | 1 | 176.3 to 316.3 | 7.58 |
| ss_cold | 150.8 to 303.5 | 87.7 to 125.1 | 0 | 150.8 to 303.5 | 3.24 |
| ss_hot | 145.2 to 304.3 | 84.1 to 121.2 | 0 | 145.2 to 304.3 | 3.52 |
| ff_cold | 309.1 to 651.7 | 200.0 to 305.9 | 3 | 200.0 to 305.9 | 4.05 |
| ff_hot | 332.6 to 654.7 | 210.8 to 310.3 | 3 | 210.8 to 310.3 | 3.29 |

In that run the goal of at least 3% held at every corner. ss_cold, ss_hot and ff_cold are held by the top of their band and ff_hot by the bottom of band 3 (doc/failures/ss-cold-band-coverage.md, doc/failures/ff-hot-tuning-ratio.md). A rise helps the first three. If the bottom of band 3 rises at ff_hot by the 2.7% that it rises at tt, the margin there falls from 3.29% to about 0.7%, under the goal, so the coverage row must be run again at every corner on this completion.

With the guard rings, `signoff sim signoff/tileclock_ring.toml coverage --corner tt --out build/try/cov_tt` gives band 0 at tt from 208.1 to 429.3 MHz, and the search chooses band 0 with 4.54% margin. Most of that fall does not come from the wiring of the rings. Magic puts the diffusion of the p-tap ring on the source of the s1n varactor, and the completion passes it on (doc/failures/guard-ring-varactor-lump.md). The other corners were not run on this layout.

## Sign-off

signoff/tileclock_ring.toml names the layout, the schematics in ip/ and the completed netlist as the ring's extraction. `make pex` runs `signoff extract` with `-D completed=`, which leaves that key empty so that Magic's own netlist comes out. The planted fault tests/faults/band_switch_contact.patch drops the drain contact of the double band switch, and LVS of the ring fails.
