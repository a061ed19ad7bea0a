# Start-up from noise alone is slow at ss_cold

## Failure

Bench startup ramps VDD in 20 ns with the ring released, in its slowest setting (band 3, VC 1.4 V), with seeded trrandom noise sized from .noise of one cell. At ss, 1.62 V and -40 C the differential swing of stage 3 reached 90% of its final value 213 ns after VDD was good, against the 100 ns of the start-up row. The other corners took 23 to 47 ns. In the first version of the bench the record ended at 150 ns and the figure was taken against a final swing of 36 mV, which gave a false 109 ns. The record is now 300 ns, and a ring that never swings more than 0.4 V reports the whole record.

## Cause

At ss_cold the balanced cell runs in weak inversion at 5 uA (doc/first_measurement.md), so the small-signal loop gain of the ring at its balanced point is only just above one, and the noise grows slowly. The injected noise is also small there (0.96 pA per root hertz, 0.37 uA per 10 ps step). Band 3 at VC 1.4 V puts the most capacitance on each node, which lowers the growth rate further.

## Fix

More cross-coupled gain would speed the growth but narrow the tuning range, and at the first sizes the cross-coupled to diode ratio could not drop below about 0.5 without the ring falling into its common-mode mode (ring-common-mode-oscillation.md). The forward well bias that later closed the slow corners (ss-cold-band-coverage.md) mended this too: it moves the balanced cell out of weak inversion. With the cell's present ratio of 0.70 (0.8 against 1.14 um) and the bias in place, bench startup gives 26.2 ns at ss_cold in the clean-clone CI run of the last released version, and the row is met at every corner. The wake from EN does not depend on noise, because the enable edge kicks stage 1.

## Runs

Bench startup at every corner, in signoff run signoff/tileclock.toml and in signoff sim at ss_cold.
