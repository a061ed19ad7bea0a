# VC from the trim search missed 256 MHz in the macro

## Failure

The trim search set VC for 256 MHz on ring and D2S alone, and the whole macro then ran at 253.22 MHz at tt, just outside 253.44 to 258.56 MHz.

## Cause

The trim circuit was not the macro's. tileclock_analog puts 3 fF of wire estimate on each of S3P and S3N, and the trim circuit had none, which slowed the macro's ring by about 1%. With the same circuit a smaller offset of about 0.3% remained, because the trim search measures from 50 to 100 ns, while VC is still recovering from the wake step. The macro measures after READY.

## Fix

The trim search now simulates tileclock_analog with its buffer idle, so the ring and D2S are the macro's. Bench macro corrects VC on the macro itself, with the local slope of the band's tuning curve, while CLK is more than 0.3% off 256 MHz (at most two corrections). At tt the second wake gives 256.25 MHz.

## Runs

Bench macro at tt in signoff sim, before and after.
