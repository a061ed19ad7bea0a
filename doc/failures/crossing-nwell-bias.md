# N-well forward bias over 0.65 V at ss, 1.98 V, -40 C

## Failure

At the crossing ss_cold_1v98 (ss, 1.98 V, -40 C, outside the five corners), bench wellbias gives VDD - VNW of 0.656 V with the ring running and 0.674 V at the wake, over the 0.65 V forward-bias limit of the plan (make crossings, doc/crossings.md). Every row of the specification still holds there.

## Cause

The n-well sink mirrors a chain of five l 20 um pfets from VDD, so its current roughly doubles from 1.62 to 1.98 V. At -40 C the loads' threshold is high and the clamp (a 0.42/0.15 um load-type pfet diode) sits near 0.65 V, and the extra sink current of the high supply carries the well past it. Any change that lowers the bias at 1.98 V by moving the clamp or the sink current lowers it by about as much at ss_cold, 1.62 V, where the chosen band's margin is 3.24% against the goal of 3%.

## Attempts

Each attempt changed the bias generator in the schematic and, in the same way, in a copy of the completed extraction, and ran `signoff sim benches/crossings.toml wellbias trim --corner ss_cold_1v98,ss_cold --samples 0` outside CI.

| Attempt | Wake bias at ss_cold_1v98 (V) | Running bias at ss_cold_1v98 (V) | Band margin at ss_cold (%) |
|---|---|---|---|
| design as built | 0.674 | 0.656 | 3.24 |
| n-well clamp twice as wide (two 0.42/0.15 um) | 0.648 | 0.630 | 1.91 |
| sink at l 2 um, half the current | 0.669 | 0.652 | 3.19 |
| six l 20 um pfets in the sink reference | 0.667 | 0.649 | 2.91 |

The wider clamp meets 0.65 V at the crossing but takes the margin at ss_cold to 1.91%, under the goal. The two smaller sink currents keep less than 10 mV of the bias and still miss 0.65 V at the wake, and the six-device reference already misses the goal. With this generator the crossing and the ss_cold margin cannot both be met.

## Fix

None was adopted on the former generator. The fourth attempt is the well drive that replaced it (ip/tileclock_bias.spice): the n-well is held by a 600 um load-type diode clamp at the current of an nfet sink whose gate is RING_EN, so the clamp's steep diode curve, not a supply-following reference, sets the bias: the drive draws 156 uA at ss_cold_1v98 against 81 uA at ss_cold, and the n-well bias moves by 19 mV. In `make crossings` on the drawn and extracted ring with the drive, bench wellbias at ss_cold_1v98 gives VDD - VNW 0.622 V running and 0.624 V at the wake, bench duty 0.623 V and the trim search 0.621 V, under 0.65 V, while the coverage margin at ss_cold is 5.36% in the CI run of the same version (doc/crossings.md).
