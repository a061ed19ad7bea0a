# A stronger auxiliary pair put ss_cold back into the common-mode mode

## Failure

With the auxiliary pair at 0.9 um against a 1.1 um diode load (0.82 of it), the trim bench at ss_cold gave 322 MHz in band 0 at VC 0.2 V but 53 MHz at VC 1.4 V, and band 2 ran faster at VC 1.4 V (94 MHz) than at 0.2 V (50 MHz). The other four corners tuned normally.

## Cause

The common-mode ring of ring-common-mode-oscillation.md came back. The auxiliary pair adds to the common-mode gain of every stage, while the diode and cross-coupled loads are its only load, and at ss_cold the heavy settings (band 2 and 3, VC 1.4 V) leave the differential mode the least gain. A scratch sweep of the ring at ss_cold, which printed the common-mode swing of stage 3 beside its differential swing, showed the same: a normal ring swings about 0.25 V in common mode at twice its frequency, and the failing settings swung 0.8 to 1.2 V in common mode with the differential swing down to 0.6 V. At 0.95 of the diode load it happened already in band 0 at VC 0.2 V. Between 0.61 and 0.77 of the diode load no setting of the sweep left the differential mode.

## Fix

The auxiliary pair is 0.8 um against the 1.1 um diode load, 0.73 of it. It still carries most of the gain in coverage that the stronger pair gave, because the path from two stages back speeds the slow corners far more than the fast ones (at equal other sizes, 0.57 to 0.8 um raised band 0 at VC 0.2 V by 19% at ss_cold and by 9% at ff_hot).

## Runs

The trim bench at ss_cold on the private configuration build/core/core.toml (run folders trim3_ss_cold and trim4_ss_cold), and the scratch sweeps s2, s3 and s4 of build/core/sweep at ss_cold and ff_hot.
