# The six stage nodes of the drawn ring spread by 3.5%

## Failure

The node table of `make layout pex` on the drawing of commit 8dec03f gives the six stage nodes 52.05 (s1p), 51.78 (s1n), 50.04 (s2p), 50.47 (s2n), 50.20 (s3p) and 50.82 fF (s3n). With the start kick set apart (its lone cell's 0.76 fF to the substrate and the 0.09 fF of its line to RING_EN), s1p carries 51.20 fF, and the nodes span 50.04 to 51.78 fF, 3.5%. They must agree within 3%. The junctions are 10.22 fF on every node, so the spread is all wiring.

## Cause

Four features of the drawing loaded some nodes and not the others. Their shares were found by extracting copies of the drawing in which each node was cut into its pieces (cell wiring, bus track, input spines, jog, bank), each piece with a label of its own.

| Feature | Nodes | Load (fF) |
|---|---|---|
| jogs of 8.8 um in the metal 2 tracks of channel J | s1p, s1n, s3p, s3n | 1.11 to 1.19 each, of which 0.60 to 0.67 to VSS and 0.39 to 0.45 to the other output of the stage |
| d2s input copies, gate poly and the metal 1 gate stub across channel D | s1p, s1n, s2p, s2n | 0.53 each (0.23 poly, 0.30 stub) |
| vpw track of channel C1 beside the outn track | s1n, s2n, s3n | 1.48 to vpw from the outn wiring of C1, against 0.16 from the outp wiring |
| s1p bus track carried 6.3 um to the left, over the five other spines of cell 1, to the kick's bottom plate strip | s1p | about 0.8 beyond what the lone kick cell holds |

Stage 1 had both the jogs and the copies, stage 2 only the copies and stage 3 only the jogs, and the n-side nodes had the vpw track.

## Fix

The changes are in layout/tileclock_ring.tcl, and doc/layout.md (Floorplan, Stage node capacitance) describes the result.

- Channel J is gone. Each stage spine jogs in metal 4 above the capacitors and lands at the nearest point over both top plates, at least 2.5 um from the edge on the side of the bottom plate strip.
- The main-pair dummies join source and drain to their gate, so no vpw track runs in channel C1 under the stages.
- Bank 1 is mirrored, so s1n lands below its cell and the s1p jog ends left of the cell rows. The kick sits there on the jog, and the s1p bus track ends at its spine.
- The cells stand 4 um left of the centre of bank 2, which gives stage 3 the longest jogs (22.55 um against 8.2 um for stage 1 and 4.95 um for stage 2). A metal 4 jog over the substrate adds about 0.075 fF/um, so the jogs of stage 3 stand in for the copies that stage 3 lacks.

The totals after each step, with the kick set apart in the same way (its line to RING_EN keeps 0.13 fF once it sits on the jog):

| Drawing | s1p | s1n | s2p | s2n | s3p | s3n | Spread |
|---|---|---|---|---|---|---|---|
| commit 8dec03f | 51.20 | 51.78 | 50.04 | 50.47 | 50.20 | 50.82 | 3.5% |
| metal 4 jogs from the old landings | 50.62 | 51.50 | 49.99 | 50.42 | 49.86 | 50.10 | 3.3% |
| landings nearest the spines | 50.60 | 51.29 | 49.98 | 50.41 | 49.65 | 50.08 | 3.3% |
| no vpw track in C1 | 50.54 | 50.87 | 49.92 | 50.00 | 49.57 | 49.67 | 2.6% |
| bank 1 mirrored, kick on the s1p jog | 50.46 | 50.42 | 49.90 | 50.00 | 49.61 | 49.53 | 1.9% |
| cells 4 um left (committed) | 50.08 | 50.28 | 50.18 | 50.09 | 50.10 | 50.05 | 0.46% |

Three other changes made things worse and were dropped. Channel D in the order vss, out, botd, botu shortens the copies' gate stubs but makes the holders' source stubs cross three tracks, and added 0.7 fF to every node. Feeding the copies' gates from the metal 4 above them, in place of the stub, added 0.13 and 0.27 fF on stage 1 and 0.08 fF on stage 2. At the step before the shift of the cells, the other eleven rotations and reversals of the bus's phase order spread the nodes by 2.0 to 3.3%, against 1.8% for the present order, with the whole load of the kick taken off s1p.

## Runs

Every table row is from `make layout pex` (the completion's node table) on that drawing, and only the last drawing is committed. The piece shares and the dropped changes come from copies of layout/tileclock_ring.tcl that were not committed, extracted by Magic alone with the settings of signoff's extraction and compared on Magic's capacitor lines. The committed drawing passes `signoff run signoff/tileclock_ring.toml --only drc,lvs` (no DRC violation, 94 devices and 8 ports match), and `signoff run signoff/tileclock_ring.toml --only faults` still catches the band switch fault by LVS. Bench coverage at tt on it, `signoff sim signoff/tileclock_ring.toml coverage --corner tt --out build/try/cov_tt`, chooses band 1 with 11.81% margin. The corners were not run.
