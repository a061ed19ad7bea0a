# D2S offset moves the duty cycle past the mismatch budget

## Failure

Over 20 mismatch samples at tt, 294 MHz and an input common mode of 1.0 V, the duty cycle of clk_int from tileclock_d2s alone spread from 45.7 to 53.5% with 0.6 V peak to peak on each input, and from 40.9 to 56.9% with 0.3 V. The mismatch budget is 30 ps, about 0.9% at 294 MHz.

## Cause

The input pair (nfet_01v8, 1/0.15 um) and the mirror load (pfet_01v8, 2/0.15 um) are minimum-area devices. Their offset shifts the zero crossing of the differential input, and the sine input's slope at the crossing (2 pi f times the amplitude) turns a few mV of offset into tens of ps on each edge, in opposite directions for rise and fall.

## Fix

Not done yet. The offset falls with the square root of gate area, so a budget of 30 ps needs roughly 16 times the area of both pairs (for example 4/0.6 um inputs and a 4/0.6 um mirror), and the ring dummies must follow the new input size.

## Runs

A D2S-only deck with the stimulus of benches/d2s.sp, signoff sim --corner tt --samples 20.
