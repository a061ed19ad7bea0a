# CLK buffer and D2S leak in sleep at ff_hot

## Failure

With every PMOS a standard-vt pfet_01v8 at the minimum length of 0.15 um, tileclock_buf (four inverters, final stage 52 um PMOS and 10 um NMOS) drew 10.2 uA from VDD at ff, 1.98 V and 125 C with its input held low by the clock gate. tileclock_d2s drew 0.65 uA with RING_EN low. The sleep budgets are 0.5 uA for the buffer and 0.3 uA for the D2S, and the limit for the whole analog macro is 2 uA. The same buffer was 79 ps faster on the rising CLK edge than on the falling one at ff_hot, against a skew budget of 30 ps.

## Cause

In sleep the buffer input is low and CLK is low, so the PMOS of stage 2 and of the final stage are off with the full supply across them. In the D2S, the inverter PMOS on the clamped amp node and the enable PMOS of the output NOR are in the same state. The pfet_01v8 model has a steep short-channel roll-off at the minimum length. A device-level sweep at ff_hot (W = 4 um, |Vds| = 1.98 V, Vgs = 0) gives the following.

| L (um) | Off current (nA/um) | On current, ss_cold (mA/um) |
|---|---|---|
| 0.15 | 150 | 0.107 |
| 0.17 | 7.4 | 0.088 |
| 0.18 | 1.1 to 1.9 | 0.080 |
| 0.20 | 0.21 | 0.068 |

So 59 um of off PMOS at L = 0.15 um gives the 10 uA seen. The off NMOS leak about 0.4 nA/um at the same corner and do not matter.

The rising-edge skew came from a final PMOS that was too strong for its NMOS, together with a taper in which the final stage's delay was much larger than that of the stages before it. The PMOS drive moves over the corners about twice as much as the NMOS drive. A rising CLK edge passes two NMOS-driven and two PMOS-driven transitions, and so does a falling one, so the drift cancels only when the odd and even stages have similar delays and similar devices.

## Fix

Every PMOS in tileclock_buf is at L = 0.18 um. The final stage is 48/14 um. Stage 3 is reduced to 9.5/2.3 um, which slows stage 3 and speeds up stage 2, so the odd and even stages carry similar delay. Stages 1 and 3 also take L = 0.18 um, although they are on in sleep, so that all four PMOS drift alike over the corners. The skew then stays within -11 to +8 ps over the five corners, and the buffer draws 0.06 uA in sleep at ff_hot.

In tileclock_d2s the inverter PMOS on amp is 1.5 um at L = 0.18 um (was 1.2 um at 0.15 um, widened to keep the inverter threshold), and the enable PMOS of the output NOR is 7.5 um at L = 0.18 um (was 6 um). The D2S then draws 0.02 uA in sleep at ff_hot.

## Runs

A device sweep of pfet_01v8 and nfet_01v8 off and on current against length at ff_hot, tt and ss_cold. A copy of benches/buf.sp at 294 MHz that measures the delay of each buffer stage, at all five corners. Then benches/buf.sp and benches/d2s.sp at all five corners.
