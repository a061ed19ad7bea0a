# The drawn well drive tripled the ring's simulation time

## Failure

With the well drive drawn, bench coverage at tt took 115 s of CPU against 38 s at ss_cold before, and every bench that holds the ring would have slowed the same way, taking CI far past its budget.

## Cause

The completed extraction had about 450 MOS lines where the ring had held about 120: the drive's 600 um clamp is drawn as 120 fingers, its follower as 162, and its shunt and switch as 10 each, each finger its own generator cell and so its own device.

## Fix

The completion (completion::merge_fingers in scripts/completion.tcl) writes the parallel fingers of one device, with the same model, size, junctions, gate, body and pair of source and drain nets, as one line with m and the kit's mult (finger-count-binning.md). ngspice simulates that line exactly as the separate fingers, and the completed netlist now holds 113 device lines. Bench coverage at tt gives the same bands to the printed digit (band 1 from 180.36 to 329.37 MHz) in about 32 s of CPU.

## Runs

`signoff sim signoff/tileclock_ring.toml coverage --corner tt` on the completion before and after the merge, same layout.
