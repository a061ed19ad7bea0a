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

None adopted. The design keeps the generator as built and the miss is listed in signoff/pending. A sink reference whose current does not follow VDD (a self-biased reference in place of the pfet chain) would hold the bias of 1.62 V at 1.98 V; it is a change of the drawn core and has not been tried.
