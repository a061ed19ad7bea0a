# The supply ramp lifts the p-well to the bias limit at ff_cold

## Failure

In bench startup at ff_cold the held ring's p-well reached 0.6502 V of forward bias during the supply ramp, against the limit of 0.65 V, and settled to 0.31 V about 6 us later. The n-well peaked at 0.635 V. Bench macro's power-up at ff_cold gave 0.649 V, and 0.6502 V with the final sizes (main pair 4.9 um). After the ramp, in every wake from the held state, the largest bias stayed at 0.632 V (ss_cold, n-well).

## Cause

The bypass capacitors of each well are split between the rails (24 by 24 um to its own rail, 15 by 15 um to the other), so a ramp of 1.98 V puts about 0.56 V on each well at once. The generator's pull-up then carries the p-well on until the clamp and the mirror take over. The p-well clamp, widened from 0.42 to 0.6 um at l 2, moved the peak only from 0.6502 to 0.6499 V, so the clamp is not what stops the rise.

## Fix

The ramp capacitors shrink to 12 by 12 um (xrampp, xrampn in ip/tileclock_bias.spice and the ramp entry of layout/tileclock_ring.tcl), so a ramp puts about 0.2 VDD (144 against 576 um2) on each well at once, under the settled bias at every corner. The bypass row of the drawn ring was mended to take that size; `signoff run signoff/tileclock_ring.toml --only drc,lvs` passes both checks on it (area 12 211 um2).

With the fix, at ff_cold: bench startup gives a held-ring peak of 0.528 V on the p-well and 0.559 V on the n-well, and bench macro gives bias_max_v 0.579 V (`signoff sim signoff/tileclock.toml startup --corner ff_cold` and `... macro --corner ff_cold`, on the extraction of `make layout pex` with these sizes). The row bias_wake of signoff/tileclock.toml holds the figure at every corner.

## Runs

Before the fix: bench startup at ff_cold in build/core/startup (clamp 0.42 um) and build/core/startup_clamp (clamp 0.6 um); bench macro at ff_cold in build/core/macro and build/core/macro_final. After it: build/signoff/tileclock.sim.startup and build/signoff/tileclock.sim.macro.
