# No band covers 218 to 294 MHz at ss_cold

## Failure

At ss, 1.62 V and -40 C the fastest setting of the ring (band 0, VC 0.2 V) reaches only 176 MHz in benches/ring.sp, so no band code holds the 218 to 294 MHz window there and range_high fails. The other four corners are covered, but ss_hot and ff_hot only by 0.3% and 1.4%.

## Cause

The cell stack needs VDD above |Vgs| of the pfet_01v8 diode load plus Vgs of the nfet_01v8 main device. At ss_cold the two thresholds add to 1.60 V for the sized devices (0.75 V and 0.85 V in benches/cellop.sp) against 1.62 V of supply, so the balanced cell runs in weak inversion at 5 uA against 76 uA at tt. The ring still swings nearly rail to rail, but its frequency falls to 0.43 of tt, while ff_hot runs 1.9 times faster than tt. The spread from ss_cold to ff_hot is then about 4.3, and the band chain covers a spread of S = 1.83 R0 - 1.47, which is 3.1 for the measured R0 of 2.5. An R0 of about 3.2 would be needed. The varactor capacitance is held at 1.2 pF on VC by the 12 ns wake rule, and the fixed node capacitance (next-stage gates, D2S load copies, junctions, off band plates and wiring) keeps R0 from rising further.

## Attempts

The first attempt, on the schematic before the well bias, is in the next paragraph. The second and third are on the completed extraction of the drawn ring.

Longer main devices (l 0.5) lower the nfet threshold by a further 40 mV but add gate capacitance, and the ss_cold to ff_hot ratio got worse (1.17 against 1.12 for the band-0 low end against the band-3 high end). pfet fingers near 1 um give the lowest |Vth| bin and are used. A smaller cross-coupled pair raises R0 but lets the ring fall into its common-mode mode at ss_cold (ring-common-mode-oscillation.md).

Second attempt, forward well bias. With both wells held by voltage sources on the extracted ring at the drawn sizes, band 0 at VC 0.2 V reached 221, 235 and 251 MHz at ss_cold for 0.55, 0.60 and 0.65 V of forward bias on both wells, against the 303 MHz that 3% of margin needs. At ss_hot it reached 253, 282 and 302 MHz for 0.30, 0.45 and 0.55 V, while the wells drew 0.5, 7 and 52 uA through the forward-biased junctions, far beyond the sleep budget. The bias alone cannot close the slow corners, because the limit of 0.65 V is reached at ss_cold and the junctions cap it at ss_hot.

Third attempt, cell current, varactor and bands, with the bias pushed up at ss_cold. The stage nodes carry about 100 fF of fixed capacitance, mostly wiring and junctions, so a wider cell raises the frequency nearly in proportion to its current. Every device of the cell at 1.5 times its width gave 332 MHz at ss_cold and 320 MHz at ss_hot, but at ff_hot the band-0 ratio fell to 1.75 and no band could hold the window (ff-hot-tuning-ratio.md). A main pair wider than the loads lowers the output common mode, and a larger varactor raises the ratio at every corner. It is 20% wider rather than longer, because at l 4.8 the varactor wells of neighbouring stages came closer than the n-well spacing rule (nwell.2a); the wider well adds about 1.5% of load. The bands were then re-tiled for ff_hot, and the generator's clamps and mirror set for about 0.63 V on the n-well and 0.55 V on the p-well at ss_cold. The mirror trades the p-well bias of ss_cold against that of ff_cold (0.53 and 0.26 V at 2.0 um, 0.56 and 0.24 V at 1.43 um), so the two corners share the margin.

| Device | Before | Now |
|---|---|---|
| main pair M1, M2 | 1.95 / 0.25 | 4.9 / 0.25 |
| auxiliary pair M5, M10 | 0.83 / 0.15 | 1.0 / 0.15 |
| cross-coupled loads M7, M8 | 0.67 / 0.15 | 0.8 / 0.15 |
| varactors M3, M4 | 6.2 / 4 | 7.44 / 4 |
| unit band capacitor | 5.2 x 5.2 | 5.85 x 5.85 |
| double band capacitor | 7.35 x 7.35 | 8.27 x 8.27 |
| n-well clamp | 0.75 / 0.15 | 0.42 / 0.15 |
| p-well clamp | 0.42 / 1 | 0.6 / 2 |
| p-well mirror | 2.1 / 0.25 | 1.7 / 0.25 |
| replica sense device | 0.42 / 20 | 0.5 / 20 |

Bench coverage on the completed extraction then gives:

| Corner | Chosen band | f_low (MHz) | f_high (MHz) | Margin (%) | VDD - VNW (V) | VPW (V) |
|---|---|---|---|---|---|---|
| tt | 1 | 176.4 | 316.4 | 7.63 | 0.48 | 0.08 |
| ss_cold | 0 | 150.9 | 303.7 | 3.30 | 0.63 | 0.55 |
| ss_hot | 0 | 145.3 | 304.4 | 3.54 | 0.24 | 0.00 |
| ff_cold | 3 | 200.1 | 306.1 | 4.12 | 0.57 | 0.26 |
| ff_hot | 3 | 210.8 | 310.3 | 3.31 | 0.25 | -0.01 |

## Status

Met at the five corners by the third attempt, with little to spare at ss_cold, ss_hot and ff_hot. The cell current and the varactor now trade against power and the VC time constant (six varactors of 7.44 by 4 um), so a lighter stage-node layout is the next lever, and mismatch is still to be run on this figure.

## Runs

First attempt: benches/ring.sp and benches/cellop.sp at all five corners, in build/signoff/ring1.sim.ring and build/signoff/ring1.sim.cellop. Second attempt: a scratch deck of the extracted ring with both wells held by voltage sources, band 0 at VC 0.2 V, in build/core/probe2 (drawn sizes). Third attempt: bench coverage of signoff/tileclock_ring.toml in build/core/cov15 (all devices 1.5 times), build/core/covQ and build/core/covQ2 (main pair 3.9 um), build/core/covV (varactor l 4.8), build/core/cov_sense and build/core/cov_sense3 (mirror 1.43 and 2.0 um, sense device 0.5 um), and build/core/cov_final for the sizes above. `signoff run signoff/tileclock_ring.toml --only drc,lvs` passes with them.
