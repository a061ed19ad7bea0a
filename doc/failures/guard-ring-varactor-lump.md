# The p-tap guard ring lands on the s1n varactor

## Failure

With the guard rings drawn, bench coverage at tt on the completed extraction gives band 0 from 208.1 to 429.3 MHz, against 213.3 to 454.0 MHz on the layout of commit e43f57d. The top of band 0 falls by 5.4%, and the search moves from band 1 (7.58% margin) to band 0 (4.54%). The rings add only 0.6 to 0.8 fF of wiring to a stage node (doc/layout.md, Stage node capacitance), which accounts for about half a percent.

## Cause

Magic gives the whole p+ diffusion of a net to one device terminal of that net, as review item D3 found for the varactors. The p-tap ring is 53.0 um2 of p+ on VSS with 258.6 um of edge, and Magic adds it to the source of the s1n varactor, whose as and ps rise from 30.81 um2 and 217.72 um to 83.83 um2 and 476.36 um. The model hangs that junction on s1n, and scripts/ring_wells.tcl passes Magic's areas on unchanged. The n taps of the n-well rings are on VDD, which has no n-channel terminal, so they land nowhere.

## Fix

None in the layout, since the ring must be p+ on VSS. The completion that gives every device its own drawn junction areas (review item D3) takes the ring's area out together with the rest of the lump. Until then the completed netlist of this layout overstates the load on s1n, and its coverage figures are low.

With the as and ps of all six varactors set by hand to their drawn 2.1576 um2 and 15.46 um in both completed netlists, the same bench at tt gives band 0 from 215.8 to 466.0 MHz without the rings and 215.3 to 464.0 MHz with them, and band 1 reaches 322.1 and 321.2 MHz. The rings themselves cost 0.2 to 0.4% of frequency at tt.

## Runs

`signoff sim signoff/tileclock_ring.toml coverage --corner tt --out build/try/cov_tt` on this layout, and the same on commit e43f57d with `--out build/try/cov_tt_base`. For the hand-set junctions, each completed netlist was copied with

    sed -E '/ VSS VC VSS (s[123][pn]|S3[PN]) sky130_fd_pr__pfet_01v8/ s/as=[0-9.]+ ps=[0-9.]+/as=2.1576 ps=15.46/'

to build/try/fixed_base.spice and build/try/fixed_guard.spice, and run with `-D completed=build/try/fixed_base.spice --out build/try/cov_tt_fixed_base` and `-D completed=build/try/fixed_guard.spice --out build/try/cov_tt_fixed_guard`. The varactor lines are those of Magic's netlist from `make pex`.
