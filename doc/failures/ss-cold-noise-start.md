# Start-up from noise alone is slow at ss_cold

## Failure

Bench startup ramps VDD in 20 ns with the ring released, in its slowest setting (band 3, VC 1.4 V), with seeded trrandom noise sized from .noise of one cell. At ss, 1.62 V and -40 C the differential swing of stage 3 reached 90% of its final value 213 ns after VDD was good, against the 100 ns of the start-up row. The other corners took 23 to 47 ns. In the first version of the bench the record ended at 150 ns and the figure was taken against a final swing of 36 mV, which gave a false 109 ns. The record is now 300 ns, and a ring that never swings more than 0.4 V reports the whole record.

## Cause

At ss_cold the balanced cell runs in weak inversion at 5 uA (doc/first_measurement.md), so the small-signal loop gain of the ring at its balanced point is only just above one, and the noise grows slowly. The injected noise is also small there (0.96 pA per root hertz, 0.37 uA per 10 ps step). Band 3 at VC 1.4 V puts the most capacitance on each node, which lowers the growth rate further.

## Status

Not fixed. More cross-coupled gain would speed the growth, but below a cross-coupled to diode ratio of about 0.5 the ring falls into its common-mode mode at ss_cold (ring-common-mode-oscillation.md), and the present 0.70 (0.8 against 1.14 um) sits above it. The wake from EN does not depend on noise, because the enable edge kicks stage 1. The row stays in signoff/pending with its figure.

## Runs

Bench startup at every corner, in signoff run signoff/tileclock.toml and in signoff sim at ss_cold.
