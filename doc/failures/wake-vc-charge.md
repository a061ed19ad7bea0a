# The wake step pulls VC down by up to 0.86 V

## Failure

With the bands re-tiled (varactor 7.44 by 4 um), bench macro settles inside the 40 ns limit at every corner, but the wake still drives charge into VC, as review item F4 says, and the slowest wakes are those where VC has to recover.

## Cause

In sleep the footer is off and the six stage nodes float up to about VDD. At wake they fall to the running common mode within 2 to 5 ns, and through the six varactors they pull VC with them. Inside the macro VC has nothing else on it, so it follows the nodes almost fully and then recovers through the 10 kOhm source with tau = 10 kOhm x sum(C_v). How much that matters depends on VC. The varactor is a pfet in its node's n-well, so it holds charge only where VC comes near or above the node: at VC 1.4 V it is in accumulation across the whole step, at VC 0.6 V and below it stays in depletion for most of it.

A wake deck on the extracted ring (the wake of bench macro with VC saved, band 0 at ss_hot and band 3 at ff_cold, RING_EN from a kit buf_2; run in a scratch folder and not kept) gave:

| Corner, VC | VC dip | Settled in |
|---|---|---|
| ss_hot, 0.2 V | -0.58 V | 7.5 ns |
| ss_hot, 0.59 V (256 MHz) | -0.61 V | 15.4 ns |
| ss_hot, 1.4 V | -0.67 V | 29.8 ns |
| ff_cold, 0.2 V | -0.76 V | 7.5 ns |
| ff_cold, 1.4 V | -0.86 V | 23.4 ns |

## Attempts at the cause

1. A fixed capacitor from RING_EN to VC, which puts charge back as RING_EN rises. In the same deck an ideal capacitor gave the worst of the two end wakes at ss_hot as 29.8 (none), 24.3 (0.25 pF), 24.9 (0.3 pF), 18.6 (0.35 pF) and 25.7 ns (0.5 pF), and a drawn 20 by 8.2 um cap_mim_m3_1 (about 0.33 pF) gave 18.9 ns at ss_hot and 15.9 ns at ff_cold. It was drawn in the free corner left of the varactors (DRC clean, LVS match). In bench macro at ss_hot on that extraction the wake at VC 1.4 V improved to 12.3 ns, but the wake at the 256 MHz point took 31.8 ns and the power-up wake gave one runt: the sequencer's or3_1, which drives RING_EN, took about 8 ns to charge the capacitor.
2. The same capacitor behind two inverters from RING_EN (pfet 0.84 and 2 um, nfet 0.42 and 1 um), also drawn (DRC clean, LVS match). Bench macro at ss_hot on the schematic had no runt and the VC 1.4 V wake in 9.6 ns, but the wake at the 256 MHz point still took 29.3 ns. The wake deck at ss_hot, VC 0.59 V, showed why: with the capacitor VC jumps up by 0.49 V and the ring settles in 29.5 ns, against 15.4 ns without it. Near the operating point the varactors take little charge, and one fixed capacitor that cancels the step at VC 1.4 V overshoots there.

A compensation has to follow the varactors' charge over VC, or the held state has to move nearer the running common mode; neither is built. Both attempts were taken out again, so the drawn ring has no compensation. The settle row is met without it (30.0 ns at ss_hot in the last whole run before these attempts, against 40 ns); the figures of the whole CI run are in the README.

## Runs

Bench macro at ss_hot: `signoff sim signoff/tileclock.toml macro --corner ss_hot` on the extraction with the capacitor on RING_EN (attempt 1), and with `--schematic` with the driver (attempt 2). The wake deck above. All in build/signoff/tileclock.sim.macro and a scratch folder, overwritten since.
