# Schematic devices with nf simulate unlike their drawn fingers

## Failure

The well drive's schematic gave the follower as one nfet_01v8 of w 69 um with nf 162, and the drive node then sat 19 mV above the set well at ss_cold, while the drawing, whose 162 fingers are devices of their own, put it within 3 mV (follower-fingers-pwell-ss-cold.md). The diode loads of the cell (w 1.14 um, nf 2) showed the same at tt: at VGS -0.7 V and VDS -1.0 V one pfet_01v8 of w 1.14 um with nf 2 carries 2.80 uA, two fingers of 0.57 um 2.08 uA, and one 1.14 um device without fingers 2.34 uA. An nfet of w 4.2 um and l 0.5 um with nf 10 stops ngspice with negative BSIM4 parameters (Dsub, u0, Pclm).

## Cause

ngspice picks the kit's model bin by the instance's whole w, and BSIM4 then evaluates each finger at w/nf. A finger narrower than that bin's range runs on an extrapolated bin, mildly wrong for the diode loads and far off for the narrow follower fingers. The completed extraction was never affected, because Magic extracts each finger of the drawing as a device of its own.

## Fix

Every device of ip/ that is drawn as several fingers gives the finger's width with m and the kit's mult (for example the diode load as w 0.57 um with m 2, the follower as 96 fingers of 0.43 um and 66 of 0.42 um). ngspice multiplies the finger by m, exactly, and the kit's model divides its mismatch by the square root of l w mult, as for that many fingers of their own. The junction areas are those of one finger. LVS still merges the drawn fingers into these devices, and scripts/ring_compare.tcl compares each with the fingers of its own width.

## Runs

A scratch deck with the three pfets and the nf 10 nfet side by side at tt, on the kit's sky130.lib.spice, outside the repository. `make pex` and `signoff run signoff/tileclock_ring.toml --only drc,lvs,pex` pass with the schematics changed this way, and `tclsh scripts/ring_compare.tcl build/pex/tileclock_ring.spice` finds every device of the same width and junction areas.
