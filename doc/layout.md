# Ring core layout

The ring core tileclock_ring is drawn by layout/tileclock_ring.tcl, a Magic script that places the kit's device generators (sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8 and sky130_fd_pr__cap_mim_m3_1) and draws the wiring by hand. Every size comes from the tables at the top of the script, so a change of size in ip/ is one line there, and LVS against ip/ catches any drift. `make layout` writes build/layout/tileclock_ring.gds and the well table beside it, and `make pex` writes the completed netlist build/pex/tileclock_ring.spice that signoff simulates. The block is 125.3 by 97.0 um (12 149 um2, tileclock_ring.area_um2 of `signoff run signoff/tileclock_ring.toml --only drc,lvs`).

![ring layout](plots/ring_layout.png)

The plot is drawn from the GDS by scripts/layout_png.py (`make layout_png`).

## Floorplan

The three cells stand in the middle of the block at a pitch of 13.6 um, and their band banks sit below them at a pitch of 23.0 um, the width that two double capacitors and two pairs of holders need side by side. The cells stand 4 um left of the centre of bank 2, so bank 1 lies 5.4 um left of cell 1 and bank 3 13.4 um right of cell 3 (Stage node capacitance gives the reason). The footer and the spines of the supplies, the band pins and RING_EN are in a 14 um block on the left, and the start kick lies above bank 1. The well drive (tileclock_bias) takes the right of the block and a row along the bottom, and its p-well capacitor lies below bank 3 (Well drive). From the top, a stage holds:

| Row | Contents | Well |
|---|---|---|
| varactors | M3 and M4, gates on VC | one n-well each, on its stage node |
| loads | M5 to M10 and two dummies, gate contacts towards the bus | VNW, shared by the three stages and the drive's n-well clamp |
| bus | the six stage nodes, 1 um apart | |
| main pairs | M1, M2 and two dummies, gate contacts towards the bus | VPW over deep n-well |
| band capacitors | double over unit, N side left and P side right (bank 1 mirrored) | |
| holders | the four long p-channel plate holders | n-well on VDD |
| switches | the four band switches and the D2S input copies (stages 1 and 2) | substrate |

The row of loads lies inside two guard rings, and the row of main pairs inside the deep n-well ring (Guard rings). Between the rows run channels of horizontal metal 2 tracks at a 0.6 um pitch. Each terminal reaches its track by a short vertical metal 1 stub, and vertical metal 3 spines join the tracks of one net, so no two nets cross on one layer.

The load and main-pair rows face the bus with their gate contacts, so the gates sit in the channels next to the bus (B1 above it, B2 below it) and every input spine runs about 3 um, from that channel to the bus. The drains go to the channels on the far side of each row (A above the loads, C1 below the main pairs), which the stage spine crosses anyway. The diode loads tie gate to drain inside the row and need one stub a finger.

A stage spine runs in metal 3 from the varactor's tap channel down through its cell and channel C1 to its jog level above the capacitors. There a via takes it to metal 4, which runs across to the nearest point over both top plates of its bank half (at least 2.5 um from the edge on the side of the bottom plate strip) and on down over the two top plates, which are the node already, to channel D. There the holders' sources and the D2S copy's gate join it. No stage-node wire crosses a bottom plate or a capacitor of another net. The capacitors sit straight under the main pairs, because a mim capacitor needs no spacing to the deep n-well, and they keep the holders' n-well 4.5 um from it.

The jogs have two levels, 1.45 and 2.45 um above the capacitor cells. The lower one keeps the metal 3 pads of the spines 1.34 um from the mims (capm.11), and a jog that passes over the other output's landing runs on the upper one. Where the two outputs' jogs overlap, they run 1 um apart. Bank 1 is mirrored (P side left), so that s1n lands straight below its cell and the s1p jog ends beyond the left end of the cell rows. The jogs, from the stage spine to the landing, are:

| Stage | outn (um) | outp (um) |
|---|---|---|
| 1 | 0 | 8.8 |
| 2 | 1.7 | 3.0 |
| 3 | 11.1 | 12.4 |

The start kick sits at the end of the s1p jog, where the jog's metal 4 meets its bottom plate strip, and its top plate rises in metal 4 to the ring_en track of channel B2, left of the cell rows. So no stage-node track is drawn longer to reach it.

In every cell the input spines lie nearest the centre (main inputs at 0.6 um, auxiliary inputs at 1.4 um) and the stage spines outside them (2.2 um). The outer cells' input spines end the bus tracks, so this keeps every bus track short.

The bus runs in phase order (s1p, s2p, s3p, s1n, s2n, s3n), so neighbouring tracks are 60 degrees apart and no complementary pair is adjacent. In the channels the output tracks lie next to the rows. In B1 and C1 a well or footer track lies between the two outputs, and the output whose stubs cross more tracks alternates from channel to channel, so the two outputs of a stage carry nearly the same wiring. No vpw track runs in C1, because next to the outn track it loaded outn 0.8 fF more than outp. In channel A the two outputs' drain segments lie on the two halves of the row and share the track nearest it.

## Well drive

The drive's parts stand where their wells allow, with its own channels and spines, drawn by the same rules as the stages. Two spines pass down between bank 3 and the drive, their metal 3 at least 1.2 um from the band capacitors' bottom plates (capm.2b): VPW from its track in channel B2 and VNW from its track in channel A, both to the drive row.

| Part | Place | Size (um) |
|---|---|---|
| n-well clamp xclampn | in VNW, hanging from the right end of the loads' row: four rows of 30 fingers of 5 um, each row two mirrored halves with n-tap columns at its ends and between them, the rows facing across channels of one track (vnw where the gates meet, VDD where the sources do) | 34.4 by 28.8 of n-well |
| drive node's capacitor xholdpwd, 32 by 32 um | over the clamp, its top plate taken down in metal 4 to the pwd spine and its bottom plate to a VSS track below the clamp's guard rings | |
| follower xfollower, restore xrestore, set well | the drive's deep n-well, 6.7 um below the clamp's n-well (its ring, then 4.5 um, nwell.7): eight rows in channels d0 to d8, spines of level, pwd, fold and VDD on its left and of VSS, pwset, repb and rsup on its right | 38.3 by 31.0 of deep n-well |
| level's capacitor xholdlevel, 24 by 24 um | over the follower's rows, between its spines, its plates taken sideways in metal 4 to the level and VSS spines | |
| p-well's capacitor xholdpw, 12 by 12 um | below the switches of bank 3 and left of the VPW spine, its bottom plate 1.2 um from the spine, its top plate taken right in metal 4 to the spine and its bottom plate down by a via2 to the VSS track of channel E | |
| drive row | along the bottom of the block, under the band banks and the deep n-well: the enable inverter and the switches in n-well on VDD, the n-channel switches, sink and join, the level clamp, the reference diode, the set sink, the sense device and the preset on the substrate, then the feed pair and the loop and shunt devices under the follower's fold spine, and the replica load in an n-well of its own straight below the set well | 102 long |
| pull-up chains xsource1 to 5 and xreference1 to 5 | two columns of five between the drive row and channel E of the band banks, the second mirrored, so that both send their gates and supplies to the spines between them | 22.6 wide each |

A mim capacitor needs no spacing to a well or a device, so the drive's capacitors lie over devices and channels whose wiring stays in metal 1 and 2, with every spine of metal 3 at least 1.2 um from their bottom plates. Their bottom plates are on VSS and screen the wiring below them. The p-well's capacitor fills the height between the drive row's S/D channel and the switches of bank 3, overlapping each by 0.18 um, and covers the tracks of channel E and the switches' gate stubs, which carry only the static band pins and VSS. The script stops with an error if a change of the pull-up chains or the switches leaves it less room. No stage-node wire runs under it. The fold node, the follower's drain and the shunt's gate, sets the second pole of the p-well follower, so its devices stand under the fold spine, and VDD runs between the fold and pwd tracks in the channels that have a VDD track (Well drive on the extraction).

The drive's channels are planned before they are drawn. Every stub and spine that will reach a channel is listed with its net and x, and nets whose pieces do not come near each other share a track. In d1 the set well's gates take the lower track, so that their stubs do not pass the level track that the second row's gate stubs come down to.

## Matching

Each finger is its own generator instance with its own diffusion, so the order of fingers is free.

| Pair | Order along the row |
|---|---|
| M1, M2 (two fingers each) | dummy, M1, M2, M2, M1, dummy |
| M5, M10 and the loads M6 to M9 | dummy, M6, M9, M5, M7, M8, M10, M9, M6, dummy |
| M3, M4 | mirrored wells either side of the cell centre |

The right half of every row is a mirror image of the left. Dummies have gate, source and drain on their own well (vnw, vpw, pwd or pwset), so they draw no junction current and LVS drops them. The main-pair dummies join source and drain to their gate in metal 1 and reach vpw through the gate's stub to channel B2. A width whose half is off the 0.005 um grid is split into fingers on the 0.01 um grid as evenly as the grid allows, the first fingers 0.01 um wider.

The well drive's matching:

| Devices | Arrangement |
|---|---|
| follower xfollower (162 fingers) and set follower xshift | xshift stands on the array's vertical axis, in the first row with eight follower fingers. The first row is dummy, 4 follower fingers, restore, dummy, the set well, dummy, restore, 4 follower fingers, dummy. The other seven rows are two mirrored halves of 11 fingers with a dummy at the outer end and a p-tap column between them. Every finger is L 0.5 um with its gate along one axis, and each row is a mirror image about xshift |
| replica xreplican and mirror xmirror | in the set well on either side of xshift: dummy, xreplican, xshift, xmirror, dummy, each one finger as in the schematic |
| replica load xreplicap | in its own n-well 16 um below the set well |
| n-well clamp xclampn | in VNW, next to the loads, inside the guard rings that follow VNW |

The follower's 69 um in 162 fingers is off the 0.01 um grid (0.426 um a finger), so 96 fingers are 0.43 um and 66 are 0.42 um, 69.00 um in all. The left half of the array takes the odd-numbered fingers and the right half the even ones, so that mirrored fingers have one width. xmirror (1.8 um) and xreplican (0.84 um) are single fingers. Split into two, each half falls on a narrower threshold of the kit's models, and the p-well moved by 77 mV at tt (doc/failures/set-well-finger-split.md).

The auxiliary inputs take the stage two back from the bus. For each stage the script puts AUXP and AUXN on the two channel tracks that make their spines to the bus most nearly equal, and the main inputs take their tracks by the same rule. The bus tracks of a complementary pair are 3 um apart, so the spines still differ, by 2.4 um for the auxiliary inputs (channel tracks 0.6 um apart) and by 1.8 um for the main inputs (1.2 um apart). The spines lie mirrored about the cell centre, and so do the local tracks of the auxiliary inputs. The local tracks of the main inputs do not, since M1 takes the outer fingers and M2 the inner ones: the INP track of a stage is 2.3 um longer than the INN track.

## Wells

| Well | Net | Taps |
|---|---|---|
| varactor n-well, one per stage node | s1p to s3n | an n-tap strip under the varactor, tied to the node |
| loads' and clamp's n-well | vnw | n-tap columns at both ends of every load row, and at both ends and the middle of every clamp row |
| p-well over deep n-well | vpw | p-tap columns at both ends of every row, inside the ring |
| drive node's p-well over the drive's deep n-well | pwd | p-tap columns at both ends and in the middle of every follower row |
| set well, a p-well inside an n-well ring in the same deep n-well | pwset | p-tap columns at both ends of the set well |
| both deep n-wells and their n-well rings | VDD | the kit's ring with metal 1, tied to VDD on every side |
| the set well's n-well ring, inside the drive's deep n-well | VDD | n-tap columns in its two sides, on the VDD track of d0 |
| guard ring around VNW | VDD | an n-tap ring with metal 1 |
| replica load's n-well | repa | n-tap columns at both ends |
| holders', chains' and the drive row's switch n-wells | VDD | n-tap columns |
| substrate | VSS | p-tap columns beside every n-channel group, and a p-tap ring around VNW |

The deep n-wells are drawn by the kit's sky130::deep_nwell_draw. In Magic the p-well inside one is a node of its own, and the extracted netlist has every main-pair body on vpw, every follower and restore body on pwd and the bodies of xshift, xreplican and xmirror on pwset. Two n-well columns, from the kit's ring up through the first row, and a strip between the first two rows close off the set well inside the drive's deep n-well. Each keeps 0.35 um from the n diffusion on either side. The other n-wells keep 4.5 um from both deep n-wells (nwell.7). Above the main pairs' deep n-well the bus and channels B1 and B2 fill that space, and below it channel C1, the jogs and the band capacitors. Between the clamp and the drive's deep n-well it holds the VSS track of the clamp's ties, and the drive row's devices lie 6.9 um or more below the drive's deep n-well.

## Guard rings

A power-management chip injects microamperes to milliamperes into the substrate. A current drawn out of VNW, or pushed into VPW, raises the forward bias of that well and turns on its parasitic bipolar (p+ source, VNW and substrate, or n+ source, VPW and deep n-well). Four rings keep the carriers of the substrate away from the wells. VNW runs on from the loads' row to the clamp, whose rows hang below its right end, so the two rings around it follow that L-shaped well.

| Ring | Net | Drawn as | Tied |
|---|---|---|---|
| p-tap ring around VNW | VSS | p tap 0.41 um wide, 0.155 um outside VNW, with contacts and li all round | to the VSS track of channel Ch1 by a strap in each gap between the stage rows and right of stage 3 (three places) and at both short sides, and below the clamp by five straps down to the VSS track between the clamp and the drive's deep n-well |
| n-well ring around the p-tap ring | VDD | n-well 0.9 um wide, at least 1.27 um from VNW, with an n tap, contacts and li all round | to the VDD track of channel A by a strap in each gap (three places) and at both short sides, to the main pairs' deep n-well ring by four straps, and below the clamp to the drive's deep n-well ring by four straps |
| main pairs' deep n-well ring | VDD | the kit's n-well ring and n tap (sky130::deep_nwell_draw) | down to a VDD track in channel C1 in both gaps between the main pairs and at both lower corners (four places), up to the n-well ring above in both gaps and at both upper corners (four places), and to the ring track in the middle of the left side |
| drive's deep n-well ring | VDD | the kit's n-well ring and n tap | on each side to the VDD tracks of channels d0, d4 and d8 (three places), at the bottom up to the VDD track of d0 by two straps, and at the top to the clamp's n-well ring by four straps |

The p-tap ring holds the substrate around VNW at VSS and takes the holes that the parasitic pnp of the loads and other injectors put into it. Electrons, the minority carriers of the substrate, pass under a p tap. An n-well at VDD collects them, so the n-well ring outside the p-tap ring takes the electrons that would otherwise reach VNW and draw current out of it. The deep n-well collects electrons itself and shields VPW from the substrate, and its ring keeps it at VDD while it does.

No p-tap ring is drawn outside a deep n-well ring. It would collect holes, and holes cannot reach a p-well through a deep n-well held at VDD. The substrate around the main pairs' deep n-well is held at VSS by the lower side of the p-tap ring above it and the footer taps on its left, and that around the drive's by the p-tap ring of the clamp above it and the taps of the drive row below it.

Every ring is continuous in its diffusion and li. The stubs of the rows inside a ring cross its long sides in metal 1, so the metal 1 of a ring runs only where no stub crosses, and keeps 0.5 um from each crossing stub to keep the coupling of the stage nodes to the rings low. Each strap lands on a contact of every ring of its net that it crosses. The long sides of the rings cross the three stages alike, and the straps stand in the gaps between the rows at the same distance from each stage, so no ring lies nearer the wiring of one stage than of another. The long sides of the n-well ring run where no stub crosses (between channels A and Ch1, and between the bus and channel B1), and the main pairs' deep n-well ring carries its own VDD track in channel C1, next to the VSS track. The clamp's channels lie inside the well, so only its top row's stubs to channel A cross the rings, as the loads' stubs do. The rings follow the wells and the rows in the script, so a change of the clamp's rows moves them with it.

Substrate injectors (power switches and their drivers, ESD structures, and any junction that can be forward-biased into the substrate) must be placed at least 50 um from the outline of the block, and should carry their own guard rings. Electrons injected into the p substrate diffuse tens of micrometres before they recombine. The rings collect most of those that come near, but not those that pass deeper than the n-well, so distance is what lets most of them recombine or reach other taps first. The 50 um is a layout rule of this block, not a measured or simulated figure.

## Ports

Every port is labelled on metal 2 in the top cell, and the ring's wells carry labels vnw and vpw.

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
| VSS | p-channel | 137.77, 742.8 | source of the s2p varactor | 111.88, 557.2 | 150.72, 835.5 | 25.89, 185.5 on 12 terminals |
| VSS | n-channel | 22.45, 180.9 | source of the D2S input copy on s2n | 0, 0 | 43.73, 351.5 | 22.45, 180.9 on 45 terminals |
| vpw | n-channel | 17.81, 141.9 | a main-pair dummy | 0, 0 | 31.35, 251.0 | 17.81, 141.9 on 33 terminals |
| vnw | p-channel | 176.56, 1294.8 | a load dummy | 0, 0 | 352.14, 2579.3 | 176.56, 1294.8 on 133 terminals |
| pwd | n-channel | 31.00, 336.2 | a follower dummy | 0, 0 | 59.76, 646.4 | 31.00, 336.2 on 211 terminals |
| pwset | n-channel | 1.71, 15.8 | a set well dummy | 0, 0 | 3.17, 28.8 | 1.71, 15.8 on 7 terminals |

Only the first lump loads a circuit node. The varactor's body is its stage node, so the lump, which holds the diffusion of the p-tap ring around VNW as well, would put all of its junction on that node, s2p at this version (doc/failures/extraction-junction-lumping.md, doc/failures/guard-ring-varactor-lump.md). Which varactor Magic picks changes from one drawing to the next. The others sit on devices whose terminals are all on the net of the lump, or on VSS in the substrate, where the junction is shorted. Magic writes the lump on vnw, which holds the drains of the 120 clamp fingers, with a scale suffix (ps=1.29482k), which the completion reads (doc/failures/completion-scale-suffix.md).

### Mim plate terms

Magic adds between the two plates of every cap_mim_m3_1 a capacitance that the kit's model already holds. The completion takes from the capacitor line between the two plate nets the term that Magic gives the same cell extracted alone, summed over the mims that share the two nets, and fails when that line is missing or smaller than the term. Figures from `make pex` at this version:

| Capacitor | Size (um) | Lone cell's term (fF) | Magic's line (fF) | Left (fF) |
|---|---|---|---|---|
| band unit, each stage node to its plate | 6.1 | 3.77 | 4.04 to 4.11 | 0.27 to 0.35 |
| band double, each stage node to its plate | 8.63 | 7.19 | 7.64 to 7.84 | 0.45 to 0.66 |
| start kick, RING_EN to s1p | 2 | 0.51 | 0.63 | 0.13 |
| level, level to VSS | 24 | 51.08 | 76.80 | 25.72 |
| drive node, pwd to VSS | 32 | 89.64 | 113.21 | 23.57 |
| p-well, vpw to VSS | 12 | 13.41 | 32.13 | 18.72 |

On a band capacitor Magic's placed line is 6 to 9% over the lone cell's term. The rest, 0.27 to 0.66 fF, is taken as coupling of the node's other wiring to the bottom plate (the stage spine runs on in metal 4 across both capacitors), and it stays. The lines of the drive's three capacitors also hold the other wiring between their nets. On the p-well's capacitor that is 17.40 fF of vpw's wiring, which the drawing without the capacitor carries as well, and 1.32 fF that its metal 4 and bottom plate add (`make layout pex` on the drawing without it, with xholdpw taken out of a copy of ip/tileclock_bias.spice).

### Well junctions

Magic extracts each n-well only as 120 aF/um2 of area capacitance to the substrate, with no sidewall and no well diode, and the p-well over deep n-well as 120 aF/um2 to the deep n-well. The completion takes the well table that the drawing script writes (build/layout/tileclock_ring.wells) and adds each junction as a capacitor between its two nets. The value is the kit's junction capacitance at the running bias, area plus edge, less the area part that Magic already holds. The kit's figures are those of its parasitic diode models sky130_fd_pr__model__parasitic__diode_ps2nw, _pw2dn and _ps2dn. The kit's parasitic diodes themselves can't go in, because signoff matches the given netlist against the schematic device by device, and a diode that the schematic lacks fails the match.

The biases are those of bench cellop at tt (`signoff sim benches/blocks.toml cellop --corner tt`), which holds one cell at balance on the well drive: the stage nodes at 0.842 V, vnw 0.452 V under VDD (1.348 V), vpw at 0.114 V, the footer at 0.025 V, the drive's wells pwd and pwset at 0.115 V and repa at 1.263 V. Bench wellbias at tt on the schematic ring gives the ring's wells within 1 mV of these (0.453 and 0.114 V). The extractions before this one took the stage nodes at 0.89 V, vnw 0.44 V under VDD and vpw at 0.15 V.

Figures from `make pex` at this version:

| Junction | Area (um2) | Edge (um) | Kit at bias (fF) | Magic (fF) | Added (fF) |
|---|---|---|---|---|---|
| varactor well to substrate, each stage node | 43.6 | 27.5 | 15.35 | 5.23 | 10.11 |
| vnw (loads and clamp) to substrate | 1106.0 | 253.2 | 165.93 | 132.72 | 33.22 |
| vpw to deep n-well (VDD) | 144.4 | 80.8 | 57.20 | 17.33 | 39.88 |
| main pairs' deep n-well to substrate | 231.9 | 92.3 | 64.95 | 27.83 | 37.12 |
| pwd to the drive's deep n-well (VDD) | 953.5 | 146.9 | 273.95 | 114.42 | 159.52 |
| pwset to the drive's deep n-well (VDD) | 70.8 | 33.9 | 26.49 | 8.49 | 18.00 |
| drive's deep n-well to substrate | 1184.6 | 141.6 | 131.30 | 142.15 | 0 |
| replica load's n-well (repa) to substrate | 4.5 | 8.7 | 4.02 | 0.54 | 3.48 |
| holders' n-well to substrate | 81.6 | 135.2 | 58.85 | 9.80 | 49.05 |
| each chain's n-well to substrate | 184.2 | 61.4 | 33.67 | 22.11 | 11.56 |
| the drive row's two switch n-wells to substrate | 12.8 and 13.2 | 14.8 | 6.61 and 6.64 | 1.54 and 1.59 | 5.07 and 5.06 |
| guard ring around VNW to substrate | 241.8 | 537.4 | 230.00 | 29.02 | 200.98 |

Magic already holds more than the kit gives the drive's deep n-well at 1.8 V, so nothing is added there.

### Against the schematic

`tclsh scripts/ring_compare.tcl build/pex/tileclock_ring.spice` sums the fingers of each device of ip/tileclock_ring.spice and its children in the completed netlist and compares them. Every schematic device is there with its width and its source and drain areas and perimeters, and every mim capacitor, xholdpw among them, has the schematic's size. The 32 dummies (six main-pair, six load, 18 follower and two set well fingers, every terminal on vpw, vnw, pwd or pwset) are the only devices that the schematic lacks, and the completion merges them into one line for each well. The script exits with 0 at this version.

`signoff run signoff/tileclock_ring.toml --only lvs,pex` passes on this netlist (110 devices and 8 ports match), which holds 2346.9 fF of capacitor lines (tileclock_ring.wiring_fF).

## Stage node capacitance

`make layout pex` at this version writes the table below (build/pex/tileclock_ring.nodes). For each node it gives the capacitor lines of Magic's netlist, those of the completed netlist (well junctions added, plate terms taken out), the source and drain junctions at the tt bias, and the sum of the last two. The junctions are those of every source and drain on the node, and of every source and drain in a well or body that is the node (the varactors on their stage nodes, the loads and the clamp on vnw, the main pairs on vpw). A junction between a net and itself is left out, and gate and mim device capacitance are not in the table. The junction parameters of nfet_01v8 and pfet_01v8 are read from the kit's $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice, with the parameters of section tt of sky130.lib.spice, and enter BSIM4's area, isolation-edge and gate-edge terms, linear in forward bias. At the models' 30 C these give ngspice's own junction capacitance of a lone device to four digits (two cases are in tests/cases/completion.test), and the 3 K down to tt changes them by under 0.3%. The biases are those of Well junctions.

| Node | Magic (fF) | Completed (fF) | Junctions (fF) | Total (fF) |
|---|---|---|---|---|
| s1p | 42.10 | 40.75 | 10.29 | 51.04 |
| s1n | 41.03 | 40.19 | 10.29 | 50.48 |
| s2p | 40.93 | 40.09 | 10.29 | 50.38 |
| s2n | 40.84 | 40.00 | 10.29 | 50.29 |
| s3p | 40.84 | 40.00 | 10.29 | 50.29 |
| s3n | 40.83 | 39.99 | 10.29 | 50.28 |
| VC | 21.10 | 21.10 | 0 | 21.10 |
| vnw | 432.16 | 465.38 | 448.63 | 914.01 |
| vpw | 99.07 | 125.54 | 55.60 | 181.14 |

With the start kick on s1p set apart (its lone cell's bottom plate holds 0.76 fF to the substrate, and 0.13 fF of its line to RING_EN is left), s1p carries 50.15 fF. The six stage nodes then span 50.15 fF (s1p) to 50.48 fF (s1n), 0.66%, well within the 3% that they must agree to. The p-well's capacitor moves no stage node by more than 0.01 fF. The drawing without it (Mim plate terms gives the run) has the same table but for s3n, which carries 39.98 fF completed, and for vnw and vpw, which carry 0.05 and 1.66 fF less completed. Its own capacitance on vpw, about 300 fF, is not in the table.

vnw carries the clamp: 448.63 fF of its junctions is the p+ source of the 120 clamp fingers on VDD, 0.452 V forward of the well, and most of Magic's 432.16 fF is the clamp's wiring under the drive node's capacitor.

The completed netlist's lines of each node, by the net at their other end (`tclsh scripts/node_nets.tcl build/pex/tileclock_ring.spice`, fF):

| Towards | s1p | s1n | s2p | s2n | s3p | s3n |
|---|---|---|---|---|---|---|
| band plates | 1.01 | 0.89 | 0.84 | 0.95 | 0.79 | 1.04 |
| band0 | 0.09 | 0.09 | 0.09 | 0.09 | 0.17 | 0.09 |
| band1 | 0.21 | 0.21 | 0.22 | 0.20 | 0.19 | 0.19 |
| foot | 2.37 | 1.68 | 2.35 | 1.69 | 2.22 | 1.62 |
| ring_en | 0.13 | 0.01 | 0 | 0 | 0 | 0 |
| s1n | 2.99 | | 0.61 | 2.20 | 2.34 | 0.70 |
| s1p | | 2.99 | 2.35 | 0.95 | 0.76 | 0.94 |
| s2n | 0.95 | 2.20 | 2.69 | | 0.74 | 1.90 |
| s2p | 2.35 | 0.61 | | 2.69 | 2.28 | 1.11 |
| s3n | 0.94 | 0.70 | 1.11 | 1.90 | 3.18 | |
| s3p | 0.76 | 2.34 | 2.28 | 0.74 | | 3.18 |
| vc | 0.77 | 0.73 | 0.77 | 0.73 | 0.76 | 0.73 |
| vdd | 3.41 | 3.52 | 3.29 | 3.54 | 3.16 | 3.89 |
| vnw | 1.38 | 1.79 | 1.39 | 1.80 | 1.38 | 2.03 |
| vpw | 1.64 | 1.44 | 1.23 | 1.50 | 0.83 | 1.88 |
| vss | 11.65 | 10.89 | 10.78 | 10.90 | 11.07 | 10.57 |
| vss, well junction | 10.11 | 10.11 | 10.11 | 10.11 | 10.11 | 10.11 |
| total | 40.75 | 40.19 | 40.09 | 40.00 | 40.00 | 39.99 |

Four features of the drawing keep the nodes alike:

- The stage spines reach their banks through metal 4 jogs that land at the nearest point over the top plates (Floorplan). A jog over bare substrate adds about 0.075 fF/um, mostly through the edge term of metal 4 to the substrate in Magic's extraction (36.7 aF/um on each edge), so every micrometre of jog counts.
- The cells stand 4 um left of the centre of bank 2. Stage 3 then carries 23.5 um of jogs, stage 2 4.7 um and stage 1 8.8 um. The d2s input copies load each node of stages 1 and 2 with about 0.5 fF of gate stub and poly over the substrate, and the longer jogs give stage 3 the same. The d2s itself, which loads stage 3, is not drawn here.
- Bank 1 is mirrored and the kick sits at the end of the s1p jog, so the s1p bus track ends at the stage 1 spine like every other track ends at a spine.
- No vpw track runs beside the outputs in channel C1.

With the kick set apart, the two outputs of stage 1 differ by 0.33 fF and those of stages 2 and 3 by at most 0.09 fF, though not line by line. The n-side nodes carry 0.4 to 0.65 fF more to vnw, since their output track in channel B1 lies next to the loads' row. The p-side nodes carry about 0.65 fF more to foot, since the main pairs' source stubs cross the outp track of channel C1 on their way to the foot track. The vpw lines range from 0.83 to 1.88 fF, and the input tracks of channel B2, on either side of its vpw track, account for part of that. s3n, the top bus track, carries the most to VDD (3.89 fF) from the n-well ring above the bus, and the least to the other stage nodes. VSS, vpw, vnw and foot are quiet, so these lines load the nodes in full.

## Well drive on the extraction

Every bench of signoff/tileclock.toml that holds the well drive (wellbias, inject, biasloop, startup, macro, sleep, duty) runs on the drawn and extracted ring, and the datasheet gives their figures at every corner from the signoff run (doc/datasheet.md, Well drive). This part compares the drawing with the schematic at ss_cold, where the forward bias has the least margin.

Bench wellbias at ss_cold on this version: the drawn ring's figures are those of `signoff run signoff/tileclock.toml` (row wells_bias and, for the samples, bias_mismatch_ss_cold), and the schematic's come from `signoff sim signoff/tileclock.toml wellbias --corner ss_cold --schematic --samples 0 --out build/try/wb_ssc_sch`. The ring runs in band 0 at VC 0.8 V.

| Figure at ss_cold | Limit | Schematic | Drawn ring |
|---|---|---|---|
| VDD - VNW, running (V) | | 0.603 | 0.603 |
| VPW, running (V) | | 0.568 | 0.568 |
| largest bias, held and through a wake (V) | at most 0.65 | 0.606 | 0.605 |
| p-well past its final value at wake (mV) | | 9.9 | 17.2 |
| both wells within 10 mV after ring_en (ns) | | 15.1 | 31.2 |
| drive current with the ring running (uA) | | 80.6 | 80.6 |
| ring core current with the ring held (uA) | | 0.27 | 0.27 |
| VDD - VNW over 20 samples (V) | | | 0.603 to 0.604 |
| VPW over 20 samples (V) | | | 0.549 to 0.584 |
| largest bias over 20 samples (V) | at most 0.65 | | 0.605 to 0.610 |
| both wells within 10 mV over 20 samples (ns) | | | 25.7 to 39.0 |

The running biases of the drawn ring and the schematic agree to 0.1 mV, since the schematic gives every finger as drawn (doc/failures/follower-fingers-pwell-ss-cold.md and doc/failures/finger-count-binning.md). The drawn wells take twice the schematic's time to come within 10 mV after ring_en, and up to 39.0 ns in one sample: the drawn drive node and p-well carry several hundred femtofarads of wiring and junction that the schematic lacks, and the p-well passes its final value by 17 mV. The ring's own settling is judged by row settle of bench macro, which counts from EN: at most 28.45 ns (ss_hot) and 22.74 ns at ss_cold in the same run.

Bench biasloop opens both loops of the drive in the ring's own netlist, so it holds the drawn fold and pwd nodes as extracted. The follower's phase margin is 50.82 deg at ss_cold (unity gain at 62.5 MHz), 68.46 deg at tt and 59.52 deg at ff_cold, and 180 deg at the hot corners, where the p-well rests on VSS (row drive_loop_pm, at least 45). An estimate on a copy of the schematic with the drawn fold wiring had given 42.7 deg at ss_cold (doc/failures/drawn-follower-fold-margin.md).

At the crossing ss_cold_1v98 (ss, 1.98 V, -40 C), bench wellbias on the drawn ring gives VDD - VNW 0.622 V running and 0.624 V at wake (doc/crossings.md), against 0.656 and 0.674 V with the former generator.

## Tuning range

The bands were re-tiled on the completed extraction with the well drive (unit 6.1 um, double 8.63 um; doc/failures/ff-band3-after-extraction-fix.md). Bench coverage of `signoff run signoff/tileclock_ring.toml` on this version gives, in MHz from VC 1.4 to 0.2 V:

| Corner | Band 0 | Band 1 | Band 2 | Band 3 | Chosen band | Margin (%) |
|---|---|---|---|---|---|---|
| tt | 216.36 to 468.15 | 177.35 to 319.85 | 149.61 to 240.13 | 130.07 to 193.53 | 1 | 8.79 |
| ss_cold | 152.16 to 309.76 | 121.16 to 205.49 | 101.11 to 154.12 | 86.51 to 122.68 | 0 | 5.36 |
| ss_hot | 149.21 to 318.10 | 118.78 to 207.31 | 98.26 to 152.09 | 84.19 to 120.83 | 0 | 8.20 |
| ff_cold | 315.90 to 674.30 | 265.70 to 485.60 | 228.11 to 374.32 | 201.08 to 306.91 | 3 | 4.39 |
| ff_hot | 335.19 to 669.50 | 280.65 to 489.51 | 237.26 to 372.78 | 208.65 to 306.96 | 3 | 4.29 |

The goal of at least 3% holds at every corner; the smallest margin is 4.29% at ff_hot, where the bottom of band 3 (208.65 MHz against 218) is the nearer edge. At the other four corners the top of the chosen band is the nearer edge.

Over the 20 fixed-seed mismatch samples at ss_cold (row coverage_mismatch_ss_cold of the same run) every sample chooses band 0 and is covered: the band's bottom lies between 148.36 and 153.87 MHz and its top between 303.12 and 311.75 MHz, so the margin runs from 3.10% (sample 12) to 6.04%. VDD - VNW lies between 0.602 and 0.603 V and VPW between 0.547 and 0.592 V with the ring running at VC 0.2 V. The same row on the drawing before the p-well's capacitor was added gave 3.53% (sample 12) to 5.91%.

Before the re-tiling, with the unit at 5.85 um and the double at 8.27 um, the clean-clone CI run on the first completion, which kept Magic's lumps and plate terms, chose the same bands with 7.58% (tt), 3.24% (ss_cold), 3.52% (ss_hot), 4.05% (ff_cold) and 3.29% (ff_hot).

## Sign-off

signoff/tileclock_ring.toml names the layout, the schematics in ip/ and the completed netlist as the ring's extraction. `make pex` runs `signoff extract` with `-D completed=`, which leaves that key empty so that Magic's own netlist comes out. The planted fault tests/faults/band_switch_contact.patch drops the drain contact of the double band switch, and LVS of the ring fails. At this version `signoff run signoff/tileclock_ring.toml --only drc,lvs` gives zero DRC errors in KLayout and Magic and an LVS match, `--only pex` and `--only faults` pass, and the coverage rows have not been run on this version (Tuning range gives the last run, at tt on an earlier drawing).
