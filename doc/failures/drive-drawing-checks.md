# DRC and LVS failures met while drawing the well drive

## Failure

The first drawings of the well drive in layout/tileclock_ring.tcl failed the ring's checks (`signoff run signoff/tileclock_ring.toml --only drc` and `signoff extract signoff/tileclock_ring.toml tileclock_ring -D completed=`):

| Check | Failure |
|---|---|
| drc, met2.2 | metal 2 tracks 0.06 um apart in the drive row, where the tracks of its gate channel ran through the column of the pull-up chains |
| drc, LU.2.1 | 42 places of n diffusion 15 um or more from a p tap in the follower's deep n-well |
| drc, met1.2 | metal 1 0.095 um apart between the first two follower rows |
| lvs | xfollower 67.32 um wide against 69 um |
| lvs | xshunt 1 um and xjoin 2 um wide against 10 and 20 um |
| lvs | the inverter output enb joined to VDD |

## Cause

- The chains stood in one column of ten devices, as tall as the drive row and its channels, and the gate channel's tracks crossed it at the height of the chain's own gate tracks.
- The follower rows, 33.6 um long, had p taps at their ends only.
- In channel d1 the set well's gate stubs went up to the repb track above the level track, while the second row's gate stubs came down to the level track at the same places along the row.
- The first entry of the table of follower rows was 4, the first row's fingers on one side of the set well, where the table counts whole rows, so the first row drew 4 fingers, not 8.
- The drive row's devices were placed as written in the table, not expanded into their fingers.
- The chain columns' tap stubs came down to the VDD track of the drive row's S/D channel across the tracks below it, and one of them touched the drain stub of the enable inverter's p-channel device.

## Fix

- The chains stand in two columns of five between the drive row and the band banks, where no track of the row passes.
- Every follower row but the first is two mirrored halves with a p tap column between them.
- repb takes the lower track of d1.
- The table counts the whole first row (8 fingers).
- The drive row expands every device into its fingers, as the former generator's rows did.
- The chain columns' taps join above the top device on a track of their own to the supply spine.

## Runs

After each fix, `make layout` and the same two commands: zero DRC errors and an LVS match, then `signoff run signoff/tileclock_ring.toml --only drc,lvs`.
