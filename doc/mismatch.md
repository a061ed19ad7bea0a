# Trim search over mismatch

`make mismatch` runs bench trim over 20 fixed-seed mismatch samples at tt (1.8 V, 27 C), outside CI, with the configuration benches/mismatch.toml. Each sample gets its own trim search: both ends of VC in all four bands, the band chosen by the most relative margin at its nearer edge, and the well bias averaged while the ring runs in band 0 at VC 0.2 V. The configuration judges the chosen band's range against 218 to 294 MHz in every sample (range_low_mismatch, range_high_mismatch) and records the rest.

The figures below are from `make mismatch` (run folder build/mismatch), on the extraction that `make layout pex` writes from the committed layout/tileclock_ring.tcl and ip/ of this version. The D2S and the buffer are simulated from their schematics.

## Summary

| Figure | Without mismatch | Least | Greatest | Sigma |
|---|---|---|---|---|
| band 0 at VC 1.4 V (MHz) | 216.36 | 209.23 | 224.01 | 4.66 |
| band 0 at VC 0.2 V (MHz) | 468.15 | 452.56 | 484.52 | 10.2 |
| chosen band | 1 | 1 | 1 |  |
| f_low_mhz of the chosen band (at most 218) | 177.35 | 171.39 | 183.73 | 3.89 |
| f_high_mhz of the chosen band (at least 294) | 319.85 | 308.54 | 331.93 | 7.38 |
| coverage margin (%) | 8.79 | 4.95 | 12.90 | 2.51 |
| VDD - VNW, ring running (V) | 0.452 | 0.451 | 0.453 | 0.0004 |
| VPW, ring running (V) | 0.123 | 0.000 | 0.250 | 0.077 |

Both range rows hold in all 20 samples, and every sample chooses band 1. The least margin is 4.95% (sample 16), so the 3% goal of the drawn ring also holds under mismatch at tt.

The n-well bias stays within 0.451 to 0.453 V, since it is set by the well drive's clamp, a diode of 600 um whose large area keeps its threshold mismatch small. The p-well spreads from 0.000 to 0.250 V, because at tt the level loop's gain is under one and VPW follows the threshold mismatch of the replica and the mirror. It moves the ring: the four samples with VPW above 0.2 V (1, 14, 17, 18) are the fastest in band 0. The forward bias stays far under the 0.65 V limit in every sample; bench duty's bias_max_v over the same 20 seeds is the row bias_mismatch of signoff/tileclock.toml. At ss_cold, where the bias is largest, the 20 samples are rows of the CI run: bias_mismatch_ss_cold of signoff/tileclock.toml (bench wellbias) and coverage_mismatch_ss_cold of signoff/tileclock_ring.toml (bench coverage); doc/layout.md gives their figures (Well drive on the extraction, Tuning range).

## Samples

| Sample | Band 0 at 1.4 V (MHz) | Band 0 at 0.2 V (MHz) | Chosen band | f_low (MHz) | f_high (MHz) | Margin (%) | VDD - VNW (V) | VPW (V) |
|---|---|---|---|---|---|---|---|---|
| 1 | 223.16 | 483.02 | 1 | 183.02 | 330.63 | 12.46 | 0.452 | 0.234 |
| 2 | 214.55 | 464.13 | 1 | 175.82 | 316.92 | 7.79 | 0.452 | 0.093 |
| 3 | 210.72 | 455.70 | 1 | 172.61 | 310.70 | 5.68 | 0.452 | 0.003 |
| 4 | 212.58 | 459.87 | 1 | 174.19 | 313.86 | 6.75 | 0.452 | 0.058 |
| 5 | 217.24 | 469.99 | 1 | 178.08 | 321.18 | 9.24 | 0.452 | 0.131 |
| 6 | 213.01 | 460.45 | 1 | 174.56 | 314.46 | 6.96 | 0.452 | 0.065 |
| 7 | 216.47 | 468.62 | 1 | 177.42 | 320.12 | 8.89 | 0.452 | 0.138 |
| 8 | 215.36 | 466.17 | 1 | 176.48 | 318.22 | 8.24 | 0.452 | 0.088 |
| 9 | 213.21 | 461.07 | 1 | 174.72 | 314.84 | 7.09 | 0.452 | 0.075 |
| 10 | 211.31 | 456.99 | 1 | 173.16 | 311.92 | 6.10 | 0.452 | 0.067 |
| 11 | 209.34 | 452.75 | 1 | 171.44 | 308.58 | 4.96 | 0.453 | 0.000 |
| 12 | 209.84 | 454.04 | 1 | 171.92 | 309.67 | 5.33 | 0.452 | 0.039 |
| 13 | 214.52 | 463.94 | 1 | 175.83 | 316.94 | 7.80 | 0.452 | 0.106 |
| 14 | 224.01 | 484.52 | 1 | 183.73 | 331.93 | 12.90 | 0.452 | 0.250 |
| 15 | 220.18 | 476.37 | 1 | 180.50 | 325.70 | 10.78 | 0.453 | 0.167 |
| 16 | 209.23 | 452.56 | 1 | 171.39 | 308.54 | 4.95 | 0.451 | 0.000 |
| 17 | 222.79 | 482.22 | 1 | 182.71 | 330.04 | 12.26 | 0.452 | 0.218 |
| 18 | 221.00 | 478.29 | 1 | 181.23 | 327.20 | 11.29 | 0.452 | 0.221 |
| 19 | 214.62 | 464.36 | 1 | 175.87 | 317.06 | 7.84 | 0.452 | 0.107 |
| 20 | 215.53 | 466.50 | 1 | 176.60 | 318.54 | 8.35 | 0.452 | 0.111 |

Each sample took 28 to 32 CPU seconds.

## Not run

Mismatch was simulated at tt alone in this run, and only with the trim search. The duty cycle and the largest well bias over the same 20 seeds at tt are bench duty with samples = 20 in signoff/tileclock.toml, and the ss_cold samples are the two rows named above.
