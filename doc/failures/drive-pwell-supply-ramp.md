# The supply ramp lifts the ring's p-well past the bias limit with the well drive

## Failure

In the first signoff run of signoff/tileclock.toml on the drawn well drive, row bias_wake failed: bench macro gave bias_max_v 0.7197 V at ss_cold and 0.657 V at ff_cold, against 0.65 V. The largest bias came in the power-up ramp of bench macro, not in a wake, and on VPW. Bench startup, whose ramp is released with the ring running, and bench wellbias, which starts from a settled supply, stayed at or under 0.605 V.

## Cause

The ring's p-well sits over the deep n-well, which is tied to VDD, so a fast supply ramp lifts it through that junction's capacitance. The former generator held each well with a 24 by 24 um capacitor to its own rail, which took most of that charge. The well drive removed those capacitors and holds the p-well in sleep by xrestp, an nfet whose gate is the enable inverter's output enb. While VDD is still near 1.2 V at ss_cold, the inverter has too little supply to turn xrestp on, so the p-well floats up with the ramp until the switch catches it. Nothing else is on the node in sleep: xjoin is off and the shunt's mirror is not fed.

## Fix

A 12 by 12 um MIM capacitor, xholdpw, from VPW to VSS (ip/tileclock_bias.spice, drawn below bank 3's switches in layout/tileclock_ring.tcl). Against the junction to the deep n-well it divides the ramp's lift to under 0.35 V at ss_cold, until xrestp takes over. When the ring runs it joins the drive node's 32 by 32 um capacitor through xjoin and adds about a tenth to it, which raised the follower loop's phase margin in bench biasloop from 50.59 to 50.82 deg at ss_cold, 67.3 to 68.5 deg at tt and 58.6 to 59.5 deg at ff_cold. In a scratch copy with 0.3 pF from VPW to VSS, bench macro gave bias_max_v 0.605 V at ss_cold and 0.554 V at ff_cold, with settle_ns 27.26 and 23.9 ns. The drawn capacitor is in the extraction of `make layout pex`, and row bias_wake of signoff/tileclock.toml judges the figure at every corner.

## Runs

Failure: `signoff run signoff/tileclock.toml --only spec` on the drawn drive without xholdpw, row bias_wake. Fix: bench macro at ss_cold and ff_cold in the scratch copy, then the signoff run of this version.
