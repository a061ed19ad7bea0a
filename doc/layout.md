# Ring core layout

The ring core tileclock_ring is drawn by layout/tileclock_ring.tcl, a Magic script that places the kit's device generators (sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8 and sky130_fd_pr__cap_mim_m3_1) and draws the wiring by hand. Every size comes from the tables at the top of the script, so a change of size in ip/ is one line there, and LVS against ip/ catches any drift. `make layout` writes build/layout/tileclock_ring.gds and the well table beside it, and `make pex` writes the completed netlist build/pex/tileclock_ring.spice that signoff simulates. The block is 120.1 by 102.3 um (12 283 um2).

![ring layout](plots/ring_layout.png)

The plot is drawn from the GDS by scripts/layout_png.py (`make layout_png`).

## Floorplan

The three cells stand in the middle of the block at a pitch of 13.6 um, and their band banks sit below them at a pitch of 22.4 um, the width that two double capacitors and two pairs of holders need side by side. The cells stand 4 um left of the centre of bank 2, so bank 1 lies 4.8 um left of cell 1 and bank 3 12.8 um right of cell 3 (Stage node capacitance gives the reason). The footer and the supply and band spines are in a 13 um block on the left, and the start kick lies above bank 1. The well bias generator is on the right, and the four well bypass capacitors fill the bottom row. From the top, a stage holds:

| Row | Contents | Well |
|---|---|---|
| varactors | M3 and M4, gates on VC | one n-well each, on its stage node |
| loads | M5 to M10 and two dummies, gate contacts towards the bus | VNW, shared by the three stages and the generator's p-channel devices |
| bus | the six stage nodes, 1 um apart | |
| main pairs | M1, M2 and two dummies, gate contacts towards the bus | VPW over deep n-well, shared with the generator's replica and mirror |
| band capacitors | double over unit, N side left and P side right (bank 1 mirrored) | |
| holders | the four long p-channel plate holders | n-well on VDD |
| switches | the four band switches and the D2S input copies (stages 1 and 2) | substrate |

The row of loads lies inside two guard rings, and the row of main pairs inside the deep n-well ring (Guard rings). Between the rows run channels of horizontal metal 2 tracks at a 0.6 um pitch. Each terminal reaches its track by a short vertical metal 1 stub, and vertical metal 3 spines join the tracks of one net, so no two nets cross on one layer.

The load and main-pair rows face the bus with their gate contacts, so the gates sit in the channels next to the bus (B1 above it, B2 below it) and every input spine runs about 3 um, from that channel to the bus. The drains go to the channels on the far side of each row (A above the loads, C1 below the main pairs), which the stage spine crosses anyway. The diode loads tie gate to drain inside the row and need one stub a finger.

A stage spine runs in metal 3 from the varactor's tap channel down through its cell and channel C1 to its jog level above the capacitors. There a via takes it to metal 4, which runs across to the nearest point over both top plates of its bank half (at least 2.5 um from the edge on the side of the bottom plate strip) and on down over the two top plates, which are the node already, to channel D. There the holders' sources and the D2S copy's gate join it. No stage-node wire crosses a bottom plate or a capacitor of another net. The capacitors sit straight under the main pairs, because a mim capacitor needs no spacing to the deep n-well, and they keep the holders' n-well 4.5 um from it.

The jogs have two levels, 1.45 and 2.45 um above the capacitor cells. The lower one keeps the metal 3 pads of the spines 1.34 um from the mims (capm.11), and a jog that passes over the other output's landing runs on the upper one. Where the two outputs' jogs overlap, they run 1 um apart. Bank 1 is mirrored (P side left), so that s1n lands straight below its cell and the s1p jog ends beyond the left end of the cell rows. The jogs, from the stage spine to the landing, are:

| Stage | outn (um) | outp (um) |
|---|---|---|
| 1 | 0 | 8.2 |
| 2 | 1.95 | 3.0 |
| 3 | 10.75 | 11.8 |

The start kick sits at the end of the s1p jog, where the jog's metal 4 meets its bottom plate strip, and its top plate rises in metal 4 to the ring_en track of channel B2, left of the cell rows. So no stage-node track is drawn longer to reach it.

In every cell the input spines lie nearest the centre (main inputs at 0.6 um, auxiliary inputs at 1.4 um) and the stage spines outside them (2.2 um). The outer cells' input spines end the bus tracks, so this keeps every bus track short.

The bus runs in phase order (s1p, s2p, s3p, s1n, s2n, s3n), so neighbouring tracks are 60 degrees apart and no complementary pair is adjacent. In the channels the output tracks lie next to the rows. In B1 and C1 a well or footer track lies between the two outputs, and the output whose stubs cross more tracks alternates from channel to channel, so the two outputs of a stage carry nearly the same wiring. The vpw track of C1 runs only under the well bias generator, because next to the outn track it loaded outn 0.8 fF more than outp. In channel A the two outputs' drain segments lie on the two halves of the row and share the track nearest it.

## Matching

Each finger is its own generator instance with its own diffusion, so the order of fingers is free.

| Pair | Order along the row |
|---|---|
| M1, M2 (two fingers each) | dummy, M1, M2, M2, M1, dummy |
| M5, M10 and the loads M6 to M9 | dummy, M6, M9, M5, M7, M8, M10, M9, M6, dummy |
| M3, M4 | mirrored wells either side of the cell centre |

The right half of every row is a mirror image of the left. Dummies have gate, source and drain on their own well (vnw or vpw), so they draw no junction current and LVS drops them. The main-pair dummies join source and drain to their gate in metal 1 and reach vpw through the gate's stub to channel B2. A width whose half is off the 0.005 um grid is split into fingers on the 0.01 um grid, the last finger taking the rest.

The auxiliary inputs take the stage two back from the bus. For each stage the script puts AUXP and AUXN on the two channel tracks that make their spines to the bus most nearly equal, and the main inputs take their tracks by the same rule. The bus tracks of a complementary pair are 3 um apart, so the spines still differ, by 2.4 um for the auxiliary inputs (channel tracks 0.6 um apart) and by 1.8 um for the main inputs (1.2 um apart). The spines lie mirrored about the cell centre, and so do the local tracks of the auxiliary inputs. The local tracks of the main inputs do not, since M1 takes the outer fingers and M2 the inner ones: the INP track of a stage is 2.3 um longer than the INN track.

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
| deep n-well ring | VDD | the kit's n-well ring and n tap (sky130::deep_nwell_draw) | down to a VDD track in channel C1 in every gap between the main pairs and at both lower corners (six places), up to the n-well ring above in every gap and at both upper corners (six places), and to the ring track in the middle of the left side |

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
| VSS | p-channel | 87.11, 492.4 | source of the s1n varactor | 61.22, 306.8 | 100.06, 585.1 | 25.89, 185.5 on 12 terminals |
| VSS | n-channel | 15.53, 125.7 | source of the D2S input copy on s1n | 0, 0 | 29.90, 241.0 | 15.53, 125.7 on 32 terminals |
| vpw | n-channel | 9.19, 72.1 | a main-pair dummy | 0, 0 | 14.12, 111.3 | 9.19, 72.1 on 15 terminals |
| vnw | p-channel | 2.11, 22.1 | a load dummy | 0, 0 | 3.22, 33.8 | 2.11, 22.1 on 13 terminals |

Only the first lump loads a circuit node. The varactor's body is its stage node, so the lump, which holds the diffusion of the p-tap ring around VNW as well, would put all of its junction on s1n (doc/failures/extraction-junction-lumping.md, doc/failures/guard-ring-varactor-lump.md). The other three sit on devices whose terminals are all on the net of the lump, or on VSS in the substrate, where the junction is shorted.

### Mim plate terms

Magic adds between the two plates of every cap_mim_m3_1 a capacitance that the kit's model already holds. The completion takes from the capacitor line between the two plate nets the term that Magic gives the same cell extracted alone, summed over the mims that share the two nets, and fails when that line is missing or smaller than the term. Figures from `make pex` at this version:

| Capacitor | Size (um) | Lone cell's term (fF) | Magic's line (fF) | Left (fF) |
|---|---|---|---|---|
| band unit, each stage node to its plate | 5.85 | 3.49 | 3.76 to 3.83 | 0.27 to 0.35 |
| band double, each stage node to its plate | 8.27 | 6.63 | 7.08 to 7.29 | 0.45 to 0.66 |
| start kick, RING_EN to s1p | 2 | 0.51 | 0.63 | 0.13 |
| ramp, VDD to vpw and vnw to VSS | 12 | 13.41 | 62.32 and 65.06 | 48.91 and 51.65 |
| bypass, VDD to vnw and vpw to VSS | 24 | 51.08 | 70.49 and 68.36 | 19.41 and 17.27 |

On a band capacitor Magic's placed line is 7 to 10% over the lone cell's term. The rest, 0.27 to 0.66 fF, is taken as coupling of the node's other wiring to the bottom plate (the stage spine runs on in metal 4 across both capacitors), and it stays. The lines of the ramp and bypass capacitors also hold the wiring and well coupling of their nets.

### Well junctions

Magic extracts each n-well only as 120 aF/um2 of area capacitance to the substrate, with no sidewall and no well diode, and the p-well over deep n-well as 120 aF/um2 to the deep n-well. The completion takes the well table that the drawing script writes (build/layout/tileclock_ring.wells) and adds each junction as a capacitor between its two nets. The value is the kit's junction capacitance at the running bias, area plus edge, less the area part that Magic already holds. The kit's figures are those of its parasitic diode models sky130_fd_pr__model__parasitic__diode_ps2nw, _pw2dn and _ps2dn. The kit's parasitic diodes themselves can't go in, because signoff matches the given netlist against the schematic device by device, and a diode that the schematic lacks fails the match.

The bias is that of every extraction so far: stage nodes at 0.89 V, vnw 0.44 V under VDD and vpw at 0.15 V, from an earlier run of bench cellop at tt. Bench cellop now gives 0.835 V, 0.472 V under VDD and 0.172 V (`signoff sim benches/blocks.toml cellop --corner tt`), at which each stage node would carry 0.3 fF more of well and source and drain junction.

Figures from `make pex` at this version:

| Junction | Area (um2) | Edge (um) | Kit at bias (fF) | Magic (fF) | Added (fF) |
|---|---|---|---|---|---|
| varactor well to substrate, each stage node | 43.6 | 27.5 | 15.20 | 5.23 | 9.97 |
| vnw to substrate | 118.4 | 134.4 | 63.66 | 14.21 | 49.46 |
| vpw to deep n-well (VDD) | 259.1 | 138.8 | 101.45 | 31.09 | 70.36 |
| deep n-well to substrate | 406.3 | 150.2 | 106.83 | 48.75 | 58.07 |
| holders' n-well to substrate | 80.2 | 132.8 | 57.80 | 9.62 | 48.18 |
| pull-ups' n-well to substrate | 338.2 | 75.1 | 46.48 | 40.59 | 5.89 |
| guard ring around VNW to substrate | 139.9 | 311.0 | 133.10 | 16.79 | 116.30 |

### Against the schematic

`tclsh scripts/ring_compare.tcl build/pex/tileclock_ring.spice` sums the fingers of each device of ip/tileclock_ring.spice and its children in the completed netlist and compares them. Every schematic device is there with its width and with the schematic's source and drain area on each net, and every mim capacitor has the schematic's size. The twelve dummies (six main-pair and six load fingers, every terminal on vpw or vnw) are the only devices that the schematic lacks. Perimeters agree on the devices of one finger. A device drawn as several fingers has 0.58 um more perimeter on each net for each finger after the first, because every finger has its own diffusion ends: the main pairs (10.96 against 10.38 um), the diode loads (3.44 against 2.86 um), the p-well mirror (4.56 against 3.98 um) and the footer (33.48 against 30.58 um). The completed netlist keeps the drawn values.

`signoff run signoff/tileclock_ring.toml --only lvs,pex` passes on this netlist (94 devices and 8 ports match), which holds 1127.9 fF of capacitor lines (tileclock_ring.wiring_fF).

## Stage node capacitance

`make layout pex` at this version writes the table below (build/pex/tileclock_ring.nodes). For each node it gives the capacitor lines of Magic's netlist, those of the completed netlist (well junctions added, plate terms taken out), the source and drain junctions at the tt bias, and the sum of the last two. The junctions are those of every source and drain on the node, and of every source and drain in a well or body that is the node (the varactors on their stage nodes, the loads on vnw, the main pairs on vpw). A junction between a net and itself is left out, and gate and mim device capacitance are not in the table. The junction parameters of nfet_01v8 and pfet_01v8 are read from the kit's $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice, with the parameters of section tt of sky130.lib.spice, and enter BSIM4's area, isolation-edge and gate-edge terms, linear in forward bias. At the models' 30 C these give ngspice's own junction capacitance of a lone device to four digits (two cases are in tests/cases/completion.test), and the 3 K down to tt changes them by under 0.3%. Besides the bias above, the footer node is at 0.027 V and the generator's replica nodes at 1.34 and 0.51 V (bench cellop at tt).

| Node | Magic (fF) | Completed (fF) | Junctions (fF) | Total (fF) |
|---|---|---|---|---|
| s1p | 41.41 | 40.75 | 10.22 | 50.97 |
| s1n | 40.21 | 40.06 | 10.22 | 50.28 |
| s2p | 40.11 | 39.95 | 10.22 | 50.18 |
| s2n | 40.02 | 39.87 | 10.22 | 50.09 |
| s3p | 40.03 | 39.87 | 10.22 | 50.10 |
| s3n | 39.98 | 39.82 | 10.22 | 50.05 |
| VC | 20.94 | 20.94 | 0 | 20.94 |
| vnw | 157.55 | 142.51 | 24.09 | 166.60 |
| vpw | 155.71 | 161.58 | 38.08 | 199.65 |

With the start kick on s1p set apart (its lone cell's bottom plate holds 0.76 fF to the substrate, and 0.13 fF of its line to RING_EN is left), s1p carries 50.08 fF. The six stage nodes then span 50.05 fF (s3n) to 50.28 fF (s1n), 0.46%, well within the 3% that they must agree to. The same table for the drawing of commit 8dec03f, with the kick set apart in the same way, spans 50.04 fF (s2p) to 51.78 fF (s1n), 3.5% (doc/failures/stage-node-asymmetry.md). The mean of the six fell from 50.75 to 50.13 fF.

The completed netlist's lines of each node, by the net at their other end (`tclsh scripts/node_nets.tcl build/pex/tileclock_ring.spice`, fF):

| Towards | s1p | s1n | s2p | s2n | s3p | s3n |
|---|---|---|---|---|---|---|
| band plates | 1.01 | 0.87 | 0.84 | 0.95 | 0.80 | 1.04 |
| band0 | 0.08 | 0.08 | 0.09 | 0.09 | 0.08 | 0.09 |
| band1 | 0.21 | 0.21 | 0.22 | 0.20 | 0.19 | 0.19 |
| foot | 2.37 | 1.68 | 2.35 | 1.69 | 2.22 | 1.62 |
| ring_en | 0.13 | 0.02 | 0 | 0 | 0 | 0 |
| s1n | 2.99 | | 0.61 | 2.20 | 2.34 | 0.70 |
| s1p | | 2.99 | 2.35 | 0.95 | 0.76 | 0.94 |
| s2n | 0.95 | 2.20 | 2.67 | | 0.74 | 1.90 |
| s2p | 2.35 | 0.61 | | 2.67 | 2.28 | 1.10 |
| s3n | 0.94 | 0.70 | 1.10 | 1.90 | 3.13 | |
| s3p | 0.76 | 2.34 | 2.28 | 0.74 | | 3.13 |
| vc | 0.77 | 0.73 | 0.77 | 0.73 | 0.76 | 0.73 |
| vdd | 3.34 | 3.50 | 3.27 | 3.53 | 3.37 | 3.86 |
| vnw | 1.38 | 1.79 | 1.39 | 1.80 | 1.39 | 2.03 |
| vpw | 1.64 | 1.44 | 1.23 | 1.50 | 0.93 | 1.89 |
| vss | 11.88 | 10.94 | 10.84 | 10.95 | 10.91 | 10.64 |
| vss, well junction | 9.97 | 9.97 | 9.97 | 9.97 | 9.97 | 9.97 |
| total | 40.75 | 40.06 | 39.95 | 39.87 | 39.87 | 39.82 |

Four features of the drawing keep the nodes alike:

- The stage spines reach their banks through metal 4 jogs that land at the nearest point over the top plates (Floorplan). A jog over bare substrate adds about 0.075 fF/um, mostly through the edge term of metal 4 to the substrate in Magic's extraction (36.7 aF/um on each edge), so every micrometre of jog counts.
- The cells stand 4 um left of the centre of bank 2. Stage 3 then carries 22.55 um of jogs, stage 2 4.95 um and stage 1 8.2 um. The d2s input copies load each node of stages 1 and 2 with about 0.5 fF of gate stub and poly over the substrate, and the longer jogs give stage 3 the same. The d2s itself, which loads stage 3, is not drawn here.
- Bank 1 is mirrored and the kick sits at the end of the s1p jog, so the s1p bus track ends at the stage 1 spine like every other track ends at a spine.
- No vpw track runs beside the outputs in channel C1.

Within each stage the two outputs differ by at most 0.2 fF, though not line by line. The n-side nodes carry 0.4 to 0.6 fF more to vnw, since their output track in channel B1 lies next to the loads' row. The p-side nodes carry about 0.65 fF more to foot, since the main pairs' source stubs cross the outp track of channel C1 on their way to the foot track. The vpw lines range from 0.93 to 1.89 fF, and the input tracks of channel B2, on either side of its vpw track, account for part of that. s3n, the top bus track, carries the most to VDD (3.86 fF) from the n-well ring above the bus, and the least to the other stage nodes. VSS, vpw, vnw and foot are quiet, so these lines load the nodes in full.

## Tuning range

Bench coverage at tt on the completed extraction of this layout (`signoff sim signoff/tileclock_ring.toml coverage --corner tt --out build/try/cov_tt`) gives the bands below. The first column is the clean-clone CI run on the first completion, which kept Magic's lumps and plate terms, and the second the same bench on the completion of commit aea5c66, before the guard rings and the changes of Stage node capacitance.

| Band at tt | CI run (MHz) | Commit aea5c66 (MHz) | Now (MHz) |
|---|---|---|---|
| 0 | 213.3 to 454.0 | 215.8 to 466.3 | 216.55 to 469.21 |
| 1, chosen | 176.3 to 316.3 | 179.7 to 327.3 | 180.10 to 328.73 |
| 2 | | 153.4 to 249.9 | 153.52 to 250.20 |
| 3 | 130.9 to 195.3 | 134.5 to 203.4 | 134.57 to 203.55 |

The search chooses band 1 with 11.81% margin, against 11.32% on commit aea5c66 and 7.58% in the CI run. The figures of 208.1 to 429.3 MHz for band 0 and 4.54% margin that the guard rings first gave came from a completion that still passed Magic's lump on to the s1n varactor (doc/failures/guard-ring-varactor-lump.md). The corners have not been run on this layout. The table below is from the CI run on the first completion, with the well bias of tileclock_bias in place:

| Corner | Band 0 (MHz) | Band 3 (MHz) | Chosen band | Chosen band's range (MHz) | Margin (%) |
|---|---|---|---|---|---|
| tt | 213.3 to 454.0 | 130.9 to 195.3 | 1 | 176.3 to 316.3 | 7.58 |
| ss_cold | 150.8 to 303.5 | 87.7 to 125.1 | 0 | 150.8 to 303.5 | 3.24 |
| ss_hot | 145.2 to 304.3 | 84.1 to 121.2 | 0 | 145.2 to 304.3 | 3.52 |
| ff_cold | 309.1 to 651.7 | 200.0 to 305.9 | 3 | 200.0 to 305.9 | 4.05 |
| ff_hot | 332.6 to 654.7 | 210.8 to 310.3 | 3 | 210.8 to 310.3 | 3.29 |

In that run the goal of at least 3% held at every corner. ss_cold, ss_hot and ff_cold are held by the top of their band and ff_hot by the bottom of band 3 (doc/failures/ss-cold-band-coverage.md, doc/failures/ff-hot-tuning-ratio.md). A rise helps the first three. If the bottom of band 3 rises at ff_hot by the 2.8% that it rises at tt, the margin there falls from 3.29% to about 0.5%, under the goal, so the coverage row must be run again at every corner on this layout.

## Sign-off

signoff/tileclock_ring.toml names the layout, the schematics in ip/ and the completed netlist as the ring's extraction. `make pex` runs `signoff extract` with `-D completed=`, which leaves that key empty so that Magic's own netlist comes out. The planted fault tests/faults/band_switch_contact.patch drops the drain contact of the double band switch, and LVS of the ring fails.
