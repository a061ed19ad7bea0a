# The drawn follower holds the p-well 14 mV lower at ss_cold than the schematic

## Failure

Bench wellbias at ss_cold on the drawn and extracted ring gives the p-well 0.568 V running, against 0.582 V on the schematic (`signoff sim signoff/tileclock.toml wellbias --corner ss_cold --schematic`), and 0.556 to 0.587 V over the 20 mismatch samples, against 0.566 to 0.598 V. The n-well agrees to 1 mV (0.603 V).

## Cause

The follower is meant to copy the set well onto the drive node at the set follower's current density: 69 um in 0.42 um fingers against xshift's one 0.42 um finger. The schematic gives it as one device of w=69 nf=162, and in ngspice that device does not behave as 162 narrow fingers. In bench cellop at ss_cold the schematic puts pwd 19 mV above the set well (0.585 against 0.566 V). A copy of ip/tileclock_bias.spice with the follower written as 162 separate fingers of 0.43 and 0.42 um, as drawn, puts pwd 3 mV above it (0.569 V), and the p-well at 0.566 V. The set well itself is the same in both (0.566 V). At tt the two agree within 1 mV.

## Fix

None in the drawing, which holds the follower as the design intends. The schematic now gives the follower as its drawn fingers (xfollower, w=0.43 m=96, and xfollower2, w=0.42 m=66, in ip/tileclock_bias.spice; doc/failures/finger-count-binning.md), and at ss_cold the p-well of the schematic and of the drawn ring agree to 0.1 mV (0.568 V, doc/layout.md, Well drive on the extraction). At ss_cold 10 mV of p-well bias is worth about 1.3 MHz (0.42%) at the top of band 0, on a copy of the extracted ring with both wells held by sources. Bench coverage at ss_cold on the drawn ring with the re-tiled bands gives 5.36% of margin (doc/layout.md, Tuning range).

## Runs

`signoff sim signoff/tileclock.toml wellbias --corner ss_cold -j 2 --out build/try/wb_ssc` on `make layout pex` of this version; `signoff sim benches/blocks.toml cellop --corner ss_cold` on ip/ and in a scratch copy of the repository with the follower as 162 fingers.
