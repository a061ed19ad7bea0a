# The p-well capacitor's VSS via misses its plate when the banks are taller

## Failure

With xholdpw drawn, the planted fault band_double_as_unit (tests/faults/) no longer built: in `signoff run signoff/tileclock.toml` its `make pex` stopped at LVS, with the bottom plate of one cap_mim_m3_1 on a net of its own (net@(68.865,17.355)m3) and port VSS short of one bottom plate. A build that fails is no catch, so the faults check failed. The committed layout was not affected.

## Cause

The layout script centred the p-well's 12 by 12 um capacitor between the drive row's S/D channel and bank 3's switches, and put the via2 to its bottom plate on the VSS track of channel E. The banks set the height of channel E and the drive rows beside them do not, so a bank 4.32 um shorter (the fault's double capacitor of 8.63 by 4.31 um) moves the VSS track up by 4.32 um and the centred capacitor by half of that. The via2 then lay 1.3 um above the plate. At the committed sizes the track lies 0.875 um under the plate's top edge only because the two heights happen to agree.

## Fix

layout/tileclock_ring.tcl raises the capacitor from the centre wherever the track would come nearer than 0.4 um to the plate's top edge, and stops with an error if the via2 would still miss the plate or the capacitor would reach more than 0.4 um into the drive row's channel. At the committed sizes the centred place holds: `make layout pex` of the changed script gives a netlist equal line for line to the one before, comments apart. With the fault applied, `make layout pex` completes and LVS matches.

## Runs

`signoff run signoff/tileclock.toml` (faults check, build log of band_double_as_unit); `make layout pex` on copies of the repository with and without the patch.
