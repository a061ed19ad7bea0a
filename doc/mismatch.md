# Trim search over mismatch

`make mismatch` runs bench trim over 20 fixed-seed mismatch samples at tt (1.8 V, 27 C), outside CI, with the configuration benches/mismatch.toml. Each sample gets its own trim search: both ends of VC in all four bands, the band chosen by the most relative margin at its nearer edge, and the well bias averaged while the ring runs in band 0 at VC 0.2 V. The configuration judges the chosen band's range against 218 to 294 MHz in every sample (range_low_mismatch, range_high_mismatch) and records the rest.

The figures below are from `make mismatch MISMATCH_OUT=build/seqruns/mismatch`, run at 13:32 UTC while the ring core was still being resized. Every sample used the extraction of build/pex/tileclock_ring.spice written at 13:27 UTC (xsense of tileclock_bias at W 0.5 um), an uncommitted state on top of commit 08f7d7a. Each run's cells.spice holds the netlist it used.

## Summary

| Figure | Without mismatch | Least | Greatest | Sigma |
|---|---|---|---|---|
| band 0 at VC 1.4 V (MHz) | 211.98 | 204.75 | 229.73 | 6.84 |
| band 0 at VC 0.2 V (MHz) | 456.47 | 440.61 | 494.89 | 14.9 |
| chosen band | 1 | 0 | 1 | |
| f_low_mhz of the chosen band (at most 218) | 174.95 | 171.21 | 206.29 | 10.1 |
| f_high_mhz of the chosen band (at least 294) | 316.02 | 308.98 | 444.08 | 38.9 |
| coverage margin (%) | 7.49 | 5.09 | 14.63 | 3.07 |
| VDD - VNW, ring running (V) | 0.479 | 0.436 | 0.507 | 0.018 |
| VPW, ring running (V) | 0.094 | 0.000 | 0.365 | 0.112 |

Both range rows hold in all 20 samples. The least margin is 5.09% (sample 4), so the 3% goal of the drawn ring also holds under mismatch at tt. The search chose band 1 in 18 samples and band 0 in samples 9 and 14, the two with the slowest band 0.

The p-well bias spreads far more than the n-well bias, from 0 to 0.365 V against 0.094 V without mismatch. VPW is set by the replica loop of tileclock_bias, and it moves the ring: the three samples with VPW above 0.25 V (1, 7 and 12) are the three fastest in band 0. The forward bias stays well under the 0.65 V limit in every sample.

## Samples

| Sample | Band 0 at 1.4 V (MHz) | Band 0 at 0.2 V (MHz) | Chosen band | f_low (MHz) | f_high (MHz) | Margin (%) | VDD - VNW (V) | VPW (V) |
|---|---|---|---|---|---|---|---|---|
| 1 | 222.23 | 479.21 | 1 | 183.51 | 332.43 | 13.07 | 0.478 | 0.257 |
| 2 | 216.32 | 465.71 | 1 | 178.57 | 322.70 | 9.76 | 0.507 | 0.143 |
| 3 | 210.10 | 451.68 | 1 | 173.37 | 312.61 | 6.33 | 0.480 | 0.022 |
| 4 | 207.47 | 446.64 | 1 | 171.21 | 308.98 | 5.09 | 0.486 | 0.027 |
| 5 | 214.43 | 461.13 | 1 | 176.98 | 319.46 | 8.66 | 0.495 | 0.091 |
| 6 | 207.88 | 447.09 | 1 | 171.52 | 309.29 | 5.20 | 0.476 | 0.000 |
| 7 | 225.33 | 485.77 | 1 | 186.11 | 337.51 | 14.63 | 0.436 | 0.364 |
| 8 | 209.06 | 450.33 | 1 | 172.51 | 311.63 | 6.00 | 0.459 | 0.066 |
| 9 | 204.75 | 440.61 | 0 | 204.75 | 440.61 | 6.08 | 0.448 | 0.030 |
| 10 | 215.06 | 462.96 | 1 | 177.47 | 320.70 | 9.08 | 0.484 | 0.136 |
| 11 | 212.77 | 458.18 | 1 | 175.65 | 317.36 | 7.94 | 0.477 | 0.105 |
| 12 | 229.73 | 494.89 | 1 | 189.83 | 344.26 | 12.92 | 0.490 | 0.365 |
| 13 | 208.52 | 448.69 | 1 | 172.04 | 310.39 | 5.58 | 0.498 | 0.035 |
| 14 | 206.30 | 444.08 | 0 | 206.30 | 444.08 | 5.37 | 0.460 | 0.031 |
| 15 | 219.01 | 471.53 | 1 | 180.76 | 327.00 | 11.23 | 0.464 | 0.212 |
| 16 | 218.60 | 470.75 | 1 | 180.51 | 326.51 | 11.06 | 0.487 | 0.194 |
| 17 | 219.23 | 472.16 | 1 | 180.98 | 327.44 | 11.37 | 0.487 | 0.215 |
| 18 | 212.44 | 458.00 | 1 | 175.33 | 316.94 | 7.80 | 0.459 | 0.117 |
| 19 | 208.38 | 448.53 | 1 | 171.90 | 310.14 | 5.49 | 0.487 | 0.032 |
| 20 | 208.10 | 448.30 | 1 | 171.71 | 309.97 | 5.43 | 0.457 | 0.024 |

Each sample took 20 to 27 CPU seconds.

## Not run

Mismatch was simulated at tt alone, and only with the trim search. The duty cycle over the same 20 seeds is bench duty with samples = 20 in signoff/tileclock.toml.
