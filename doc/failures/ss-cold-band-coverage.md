# No band covers 218 to 294 MHz at ss_cold

## Failure

At ss, 1.62 V and -40 C the fastest setting of the ring (band 0, VC 0.2 V) reaches only 176 MHz in benches/ring.sp, so no band code holds the 218 to 294 MHz window there and range_high fails. The other four corners are covered, but ss_hot and ff_hot only by 0.3% and 1.4%.

## Cause

The cell stack needs VDD above |Vgs| of the pfet_01v8 diode load plus Vgs of the nfet_01v8 main device. At ss_cold the two thresholds add to 1.60 V for the sized devices (0.75 V and 0.85 V in benches/cellop.sp) against 1.62 V of supply, so the balanced cell runs in weak inversion at 5 uA against 76 uA at tt. The ring still swings nearly rail to rail, but its frequency falls to 0.43 of tt, while ff_hot runs 1.9 times faster than tt. The spread from ss_cold to ff_hot is then about 4.3, and the band chain covers a spread of S = 1.83 R0 - 1.47, which is 3.1 for the measured R0 of 2.5. An R0 of about 3.2 would be needed. The varactor capacitance is held at 1.2 pF on VC by the 12 ns wake rule, and the fixed node capacitance (next-stage gates, D2S load copies, junctions, off band plates and wiring) keeps R0 from rising further.

## What was tried

Longer main devices (l 0.5) lower the nfet threshold by a further 40 mV but add gate capacitance, and the ss_cold to ff_hot ratio got worse (1.17 against 1.12 for the band-0 low end against the band-3 high end). pfet fingers near 1 um give the lowest |Vth| bin and are used. A smaller cross-coupled pair raises R0 but lets the ring fall into its common-mode mode at ss_cold (ring-common-mode-oscillation.md).

## Open

The speed is centred so that ss_hot and ff_hot are both covered, which puts 256 MHz at tt in band 0 near VC 0.8 V rather than in a middle band. Closing ss_cold needs another circuit, for example a cell whose stack does not hold a PMOS diode over an NMOS input at 1.62 V, or a larger band chain (more than four codes).

## Runs

benches/ring.sp and benches/cellop.sp at all five corners, in build/signoff/ring1.sim.ring and build/signoff/ring1.sim.cellop.
