# Trim search over mismatch

`make mismatch` runs bench trim over 20 fixed-seed mismatch samples at tt (1.8 V, 27 C), outside CI, with the configuration benches/mismatch.toml. Each sample gets its own trim search: both ends of VC in all four bands, the band chosen by the most relative margin at its nearer edge, and the well bias averaged while the ring runs in band 0 at VC 0.2 V. The configuration judges the chosen band's range against 218 to 294 MHz in every sample (range_low_mismatch, range_high_mismatch) and records the rest.

The figures below are from `make mismatch` (run folder build/mismatch), on the extraction that `make layout pex` writes from the committed layout/tileclock_ring.tcl and ip/ of this version. The D2S and the buffer are simulated from their schematics.

## Summary

| Figure | Without mismatch | Least | Greatest | Sigma |
|---|---|---|---|---|
| band 0 at VC 1.4 V (MHz) | 213.27 | 206.04 | 237.45 | 7.08 |
| band 0 at VC 0.2 V (MHz) | 454.03 | 437.84 | 504.84 | 15.1 |
| chosen band | 1 | 0 | 1 |  |
| f_low_mhz of the chosen band (at most 218) | 176.28 | 171.75 | 207.82 | 10.6 |
| f_high_mhz of the chosen band (at least 294) | 316.29 | 307.77 | 441.44 | 38.6 |
| coverage margin (%) | 7.58 | 4.67 | 11.46 | 2.34 |
| VDD - VNW, ring running (V) | 0.480 | 0.441 | 0.500 | 0.0167 |
| VPW, ring running (V) | 0.080 | -0.008 | 0.465 | 0.114 |

Both range rows hold in all 20 samples. The least margin is 4.67% (sample 19, which chose band 0), so the 3% goal of the drawn ring also holds under mismatch at tt. The search chose band 1 in 18 samples and band 0 in samples 6 and 19, where band 0 reaches down to 218 MHz or nearly so.

The p-well bias spreads far more than the n-well bias, from -0.008 to 0.465 V against 0.080 V without mismatch, because VPW is set by the replica loop of tileclock_bias, whose replica and mirror carry the mismatch of single small devices. It moves the ring: sample 12, the one with VPW above 0.25 V, is the fastest in band 0 (504.8 MHz at VC 0.2 V). The n-well bias stays within 0.441 to 0.500 V. The forward bias stays well under the 0.65 V limit in every sample; bench duty's bias_max_v over the same 20 seeds is the row bias_mismatch of signoff/tileclock.toml.

## Samples

| Sample | Band 0 at 1.4 V (MHz) | Band 0 at 0.2 V (MHz) | Chosen band | f_low (MHz) | f_high (MHz) | Margin (%) | VDD - VNW (V) | VPW (V) |
|---|---|---|---|---|---|---|---|---|
| 1 | 219.19 | 466.63 | 1 | 181.27 | 325.56 | 10.74 | 0.476 | 0.173 |
| 2 | 210.41 | 447.78 | 1 | 173.85 | 311.58 | 5.98 | 0.482 | 0.008 |
| 3 | 219.98 | 468.09 | 1 | 181.87 | 326.68 | 11.12 | 0.496 | 0.176 |
| 4 | 208.15 | 443.11 | 1 | 172.02 | 308.34 | 4.88 | 0.442 | 0.005 |
| 5 | 212.31 | 451.61 | 1 | 175.43 | 314.57 | 7.00 | 0.483 | 0.046 |
| 6 | 206.04 | 437.84 | 0 | 206.04 | 437.84 | 5.49 | 0.441 | 0.001 |
| 7 | 207.84 | 442.19 | 1 | 171.75 | 307.77 | 4.68 | 0.459 | 0.015 |
| 8 | 210.43 | 448.17 | 1 | 173.94 | 311.89 | 6.09 | 0.481 | 0.032 |
| 9 | 219.72 | 467.83 | 1 | 181.69 | 326.37 | 11.01 | 0.481 | 0.169 |
| 10 | 215.00 | 457.93 | 1 | 177.74 | 319.17 | 8.56 | 0.478 | 0.132 |
| 11 | 212.35 | 451.89 | 1 | 175.54 | 314.80 | 7.08 | 0.482 | 0.054 |
| 12 | 237.45 | 504.84 | 1 | 196.62 | 354.23 | 9.81 | 0.452 | 0.465 |
| 13 | 220.41 | 469.73 | 1 | 182.23 | 327.68 | 11.46 | 0.475 | 0.204 |
| 14 | 212.11 | 452.01 | 1 | 175.33 | 314.77 | 7.07 | 0.481 | 0.080 |
| 15 | 209.54 | 445.83 | 1 | 173.18 | 310.33 | 5.55 | 0.483 | 0.001 |
| 16 | 209.65 | 446.12 | 1 | 173.25 | 310.49 | 5.61 | 0.487 | -0.008 |
| 17 | 214.88 | 457.57 | 1 | 177.65 | 318.77 | 8.42 | 0.494 | 0.063 |
| 18 | 211.61 | 449.78 | 1 | 174.81 | 313.13 | 6.51 | 0.500 | 0.013 |
| 19 | 207.82 | 441.44 | 0 | 207.82 | 441.44 | 4.67 | 0.497 | -0.003 |
| 20 | 217.53 | 462.88 | 1 | 179.87 | 322.89 | 9.83 | 0.483 | 0.164 |

Each sample took 32 to 36 CPU seconds.

## Not run

Mismatch was simulated at tt alone, and only with the trim search. The duty cycle and the largest well bias over the same 20 seeds are bench duty with samples = 20 in signoff/tileclock.toml.
