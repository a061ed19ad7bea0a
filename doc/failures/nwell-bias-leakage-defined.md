# N-well bias set by leakage at the cold corners

## Failure

In the first version of tileclock_bias the n-well followed the p-well: an nfet with its gate on the p-well pulled VNW down against a pfet clamp from VDD. At ff_cold the p-well loop settled near 0.2 V, and VDD - VNW then read 0.29 V with the ring held and 0.45 V with it at its balanced point (benches/wellbias.sp). At tt the same two states gave 0.07 and 0.23 V. A wake would have moved the n-well bias by 0.16 V over microseconds, about 5% of the ring frequency at tt.

## Cause

With the p-well below about 0.3 V the n-well sink carried femtoamperes at -40 C, and so did the clamp at a few hundred millivolts. Nothing in the generator then outweighed the junctions of the ring's p-channel drains, which are forward-biased when the stage nodes float to VDD in sleep and reversed when they sit at the running common mode. The n-well voltage was whatever those leakages balanced at.

## Fix

The n-well sink is now a mirror of its own reference, a second chain of five l 20 pfets into an nfet diode, so it always carries tens of nanoamperes and the clamp sits at a defined voltage. The held and running n-well bias now agree within 1 mV at the cold corners and within 15 mV at the hot ones, where the running ring's own junctions add to the sink (benches/wellbias.sp). The p-well keeps the replica loop.

## Runs

benches/wellbias.sp at all five corners through signoff sim, before and after, and the stand-alone generator decks of build/core.
