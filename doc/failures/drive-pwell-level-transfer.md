# The p-well follower misses the set level, or moves it at wake

## Failure

The p-well set level comes from the replica loop of the former generator, which runs at 60 to 190 nA so that it can stay on in sleep. Three ways of handing it to a follower of tens of microamperes failed:

| Attempt | Result |
|---|---|
| level shift in series with the set loop at its own current, follower 15 um in 1 um fingers | p-well 55 to 68 mV under the set level at tt, ss_cold and ff_cold, 13 mV at the hot corners |
| the set loop doubled by a copy of 19 times its current that the ring switches in, follower 7 um | the set level falls by up to 170 mV at wake (tt 0.178 to 0.008 V, ss_cold 0.603 to 0.515 V) and takes 100 to 300 ns to return |
| the same, with the copy's current sources switched by their gates | the enable edge drives the follower's gate node to -0.65 V and its drain node to -0.8 V at tt |

## Cause

A follower repeats the level shift only at the same current density, in the same finger width and near the same drain voltage. At 60 nA that density asks for a follower hundreds of micrometres wide, and in sleep, with the ring's p-well on VSS, such a follower is in strong inversion, so its gate charge at wake moves a node that the set loop restores at nanoamperes. The narrow 0.42 um level shift against 1 um fingers, and its drain at VDD against the follower's 0.2 V, added the corner-dependent part. The switched copy carried its own charge into the loop at wake: its source current first charged the follower gate while its mirror sank at once, its drain switches coupled into the replica node, and its 9.5 / 20 um sense device (1.6 pF) recovered at 0.2 uA at ss_cold. The long current sources with their gates on the enable line pulled charge out of their drains when their channels formed.

## Fix

The set loop stays at nanoamperes and always on, but integrates on the follower's gate node (24 x 24 um MIM), and the set well is a follower of that node biased at 0.12 to 0.5 uA, so a drive follower of 69 um in the same 0.42 um fingers and the same L of 0.5 um runs near its density. The drive node, which carries the follower's source and a 32 x 32 um MIM, keeps the set well's value through sleep while only the ring's p-well goes to VSS; at wake the two are joined, the drive node moves by about a tenth, and nothing on the set loop changes state. The current sources have their gates on VSS and their sources switched. Bench wellbias now has both wells within 10 mV 9.1 ns after ring_en at ss_cold (2.4 to 4.9 ns at the other corners), and in the running ring the p-well lies within 16 mV of the set well at every corner, an offset that the set loop's mirror is sized to take up.

## Runs

Operating points of the ring with the drive at the five corners, awake and in sleep, and the wake of a scratch copy of bench wellbias with the set nodes saved (`signoff sim build/try/scratch/scratch.toml eval|evalsleep|wake --corner CORNER --schematic`, build/try/ev_*, evs_*, wk_*, wk2, wk3, outside the repository). After the fix: `signoff sim signoff/tileclock.toml wellbias --corner CORNER --schematic` (build/try/final_wellbias_CORNER).
