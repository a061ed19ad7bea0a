# The set well drawn with split mirror and replica fingers moves the p-well at tt by 77 mV

## Failure

On the first full drawing of the well drive, bench wellbias at tt on the extraction gave the p-well 0.191 V running, against 0.114 V on the schematic. The n-well agreed to 1 mV (0.453 V). The p-well rose 41 mV over its final value at wake, against 18 mV on the schematic, and bench coverage at tt put the chosen band 1 at 184.4 to 337.1 MHz.

## Cause

For a symmetric set well, the drawing split xmirror (1.8 um) and xreplican (0.84 um) into two fingers each, 0.9 and 0.42 um wide, and placed them about the set follower. LVS compares the summed width, so it passed. The schematic draws both as one finger, and a narrower finger has another threshold in the kit's models. The mirror's ratio to the replica sets the set well, and at tt the level loop's gain is under one, so the p-well follows such a shift almost in full (bench wellbias on the schematic gave 0.001 to 0.306 V over 20 mismatch samples at tt). A copy of ip/tileclock_bias.spice with the two devices split the same way gives 0.191 V at tt in bench cellop as well.

## Fix

Both are drawn as one finger, as in the schematic: the set well holds dummy, xreplican, xshift, xmirror, dummy, with the set follower on the follower's axis and the replica and the mirror on either side of it. Bench wellbias at tt on the new extraction gives 0.1143 V on the p-well.

## Runs

`signoff sim signoff/tileclock.toml wellbias --corner tt --samples 0 --out build/try/wb_tt` on each extraction (`make layout pex`); `signoff sim benches/blocks.toml cellop --corner tt` in a scratch copy of the repository with the two devices split in ip/tileclock_bias.spice; `signoff sim signoff/tileclock_ring.toml coverage --corner tt --out build/try/cov_tt` on the first drawing.
