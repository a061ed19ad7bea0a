# The drawn follower's fold node takes the p-well loop under 45 degrees at ss_cold

## Failure

Bench biasloop opens the p-well follower at the gate of xshunt in a copy of ip/tileclock_bias.spice and gives 50.8 deg of phase margin at ss_cold against a limit of 45. With the drawn ring's junctions and wiring put into that copy, the margin falls to 42.7 deg at ss_cold. At tt it falls from 79.3 to 65.3 deg and at ff_cold from 77.9 to 64.1 deg, both still well over the limit.

| Copy of the drive | Phase margin at ss_cold (deg) |
|---|---|
| schematic, `signoff sim signoff/tileclock.toml biasloop --corner ss_cold --schematic` | 50.8 |
| drawn junction areas of xfollower and xshunt | 47.9 |
| the same, and the 136.5 fF of fold wiring of the first drawing (78 fF of it to pwd) | 41.3 |
| drawn junction areas of xfollower, xshunt, xjoin and xrestore, 397 fF of pwd wiring, no fold wiring | 50.2 |
| the same, 30 fF of fold wiring | 46.8 |
| the same, 60 fF of fold wiring | 44.7 |
| drawn areas, the 113.0 fF of fold wiring (72.6 fF to pwd) and 397 fF of pwd wiring as drawn now | 42.7 |

## Cause

The margin rests on the pole of fold, the follower's drain and the shunt's gate, which carries only about 1.6 uA at ss_cold. The schematic holds 24 fF of junction there and no wiring. In the drawing every one of the 162 follower fingers has its own drain diffusion (38.6 fF of junction), its own drain stub and its share of five fold tracks, all over the follower's own p-well, which is the drive node pwd. The completed extraction puts 113.0 fF of capacitor lines on fold, 72.6 fF of them to pwd, 17.3 fF to VSS and 10.4 fF to VDD. Each 10 fF on fold costs about 0.8 deg at ss_cold, whether it goes to pwd or to a rail.

## Fix

The first drawing put the fold node's own devices (feed, loop and shunt) at the far end of the drive row, 40 to 80 um from the follower's fold spine, and its fold lines summed to 136.5 fF. They now stand under the follower's fold spine, and VDD runs between the fold and pwd tracks in the channels that have a VDD track, which brings fold to 113.5 fF (113.0 fF with the set well of set-well-finger-split.md). A spare track between fold and pwd lengthened the stubs that cross it and raised fold to 115.8 fF, so it is not used. The rest is the drain wiring of 162 fingers over their own well. By the estimate, 45 deg would need the fold wiring under about 50 fF.

Bench biasloop now opens both loops in the ring's own netlist, so it holds the drawn fold and pwd nodes as extracted, with every junction and wiring line, rather than a copy of the schematic with estimates. On the completed extraction of this drawing it gives 50.6 deg at ss_cold (UGF 66.6 MHz), 67.3 deg at tt and 58.6 deg at ff_cold, and 180 deg at the hot corners, where the p-well rests on VSS. The estimate of the table above put the drawn lines of fold and pwd, summed by net, on a copy of the schematic block with three cells at balance and lumped well junctions; the completed extraction holds the whole ring as drawn, with each line where it lies (pwd carries 469 fF of lines in it, 297 fF of them to VDD, and fold 9.6 fF to the level node). Where the 8 deg between the two come from was not traced further. The row drive_loop_pm holds at every corner on the drawn ring with the drive's sizes unchanged.

## Runs

The extracted figures: `signoff sim signoff/tileclock.toml biasloop --corner ss_cold` and the same at tt, ss_hot, ff_cold and ff_hot, after `make layout pex` of this drawing.

For each row, a scratch copy of the repository (`git archive HEAD`) in which ip/tileclock_bias.spice carries the drawn ad, as, pd and ps of the four multi-finger devices and capacitors from fold to pwd, from fold to VSS and from pwd to VSS, then `signoff sim signoff/tileclock.toml biasloop --corner ss_cold --schematic` in that copy (tt and ff_cold for the last row as well). The capacitances are the completed netlist's lines from `make layout pex` of each drawing, summed by the net at their other end.
