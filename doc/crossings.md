# Crossings of the specification's ranges

The five corners of the specification pair the slow process with the low supply and high resistor and capacitor values, and the fast process with the high supply and low values. `make crossings` runs each block's shortest bench once where those pairings are broken, outside CI, with the configuration benches/crossings.toml. That configuration includes the locked limits, so every row whose figure a bench prints is judged at these corners as well, next to the configuration's own rows (en_fall_crossing, chain_duty_low, chain_duty_high, buffer_duty, and the recorded well biases). The runs take `--samples 0`, because the included duty_mismatch row would otherwise run 20 samples at each corner.

| Corner | Process | VDD | Temperature | Resistors and capacitors | Benches |
|---|---|---|---|---|---|
| ff_hot_1v62 | ff | 1.62 V | 125 C | low | trim, d2s, buf, en_fall, duty, sleep, wellbias |
| ss_cold_1v98 | ss | 1.98 V | -40 C | high | the same |
| ss_cold_rc_low | ss | 1.62 V | -40 C | low | the same |
| ff_cold_rc_high | ff | 1.98 V | -40 C | high | the same |
| sf, fs | sf, fs | 1.8 V | 27 C | typical | d2s, buf, duty |
| ff_cold_vc_0v2, ff_cold_vc_1v4 | ff | 1.98 V | -40 C | low | macro with VC held at 0.2 and 1.4 V in the chosen band |

## Netlists

All runs used the extraction that `make layout pex` writes from the committed layout/tileclock_ring.tcl and ip/ of this version; each run's cells.spice holds the netlist it used. The D2S, the buffer and the sequencer are simulated from their schematics and the Yosys netlist.

## Results

All figures are from `make crossings` (run folders build/crossings/ranges, skewed and band_ends).

| Bench, figure | ff_hot_1v62 | ss_cold_1v98 | ss_cold_rc_low | ff_cold_rc_high |
|---|---|---|---|---|
| trim, chosen band | 1 | 1 | 0 | 2 |
| trim, f_low_mhz (at most 218) | 176.50 | 194.12 | 150.87 | 208.39 |
| trim, f_high_mhz (at least 294) | 320.03 | 336.65 | 304.55 | 326.44 |
| trim, margin_pct | 8.85 | 10.96 | 3.59 | 4.41 |
| duty, duty_pct (42 to 58) | 51.88 | 49.53 | 49.26 | 51.36 |
| duty, bias_max_v | 0.209 | 0.673 | 0.637 | 0.575 |
| d2s, chain_duty_min_pct (at least 42) | 49.49 | 48.39 | 45.75 | 48.42 |
| d2s, chain_duty_max_pct (at most 58) | 54.09 | 50.91 | 48.64 | 54.04 |
| buf, duty_clk at 218 to 294 MHz (42 to 58) | 49.54 to 49.66 | 49.90 to 49.93 | 49.15 to 49.37 | 49.68 to 49.76 |
| en_fall, partial_pulses (at most 0) | 0 | 0 | 0 | 0 |
| sleep, idd_ua (at most 2) | 0.644 | 0.663 | 0.326 | 0.934 |
| wellbias, vnw_bias_v running | 0.207 | 0.656 | 0.618 | 0.560 |
| wellbias, vpw_bias_v running | 0.020 | 0.325 | 0.578 | 0.299 |
| wellbias, vnw_bias_wake_max_v | 0.210 | 0.674 | 0.637 | 0.577 |
| wellbias, vpw_bias_wake_max_v | 0.021 | 0.326 | 0.583 | 0.299 |

| Bench, figure | sf | fs |
|---|---|---|
| duty, chosen band | 1 | 1 |
| duty, duty_pct (42 to 58) | 51.58 | 49.56 |
| duty, bias_max_v | 0.542 | 0.389 |
| d2s, chain_duty_min_pct | 48.32 | 48.41 |
| d2s, chain_duty_max_pct | 52.38 | 51.88 |
| buf, duty_clk at 218 to 294 MHz | 50.24 to 50.33 | 49.23 to 49.43 |

| Bench, figure | ff_cold_vc_0v2 | ff_cold_vc_1v4 |
|---|---|---|
| chosen band | 3 | 3 |
| f_out_mhz after READY | 305.58 | 199.74 |
| settle_ns | 23.30 | 23.30 |
| ready_ns (at most 150) | 60.00 | 88.40 |
| runt_pulses (at most 0) | 0 | 0 |
| en_fall_lockups | 0 | 0 |
| supply_mw | 4.10 | 3.75 |
| bias_max_v | 0.579 | 0.579 |

Every locked row that these benches feed was met at every crossing, apart from main and main_tt at the two band ends. There VC is held at an end of the band on purpose, so f_out_mhz is not 256 MHz and those rows do not apply; `make crossings` exits non-zero for that reason. The macro woke, counted and gated without a runt or a lock-up at 306 MHz, the top of its chosen band at ff_cold, and at 200 MHz.

The settle_ns of both band-end runs is the same 23.30 ns. It is the worst of the three wakes of each run, and the wake at VC 1.4 V is common to both.

## Misses

The n-well bias is over 0.65 V at ss_cold_1v98 (ss, 1.98 V, -40 C): VDD - VNW is 0.656 V with the ring running and 0.674 V at the wake (wellbias), bench duty saw 0.673 V and the trim search 0.669 V. The n-well is pulled down by a sink that mirrors a chain of five l 20 um pfets, whose current rises with VDD, and at -40 C the loads' threshold is high, so the clamp (a load-type pfet diode of 0.42 um) sits near 0.65 V and the extra current of the high supply carries the well past it. A wider clamp would lower the bias by the same tens of millivolts at ss_cold, 1.62 V, where the coverage margin is 3.3%. No row of benches/crossings.toml limits the bias, so the miss is listed in signoff/pending (crossing_ss_1v98_nwell_bias), with the three attempts of doc/failures/crossing-nwell-bias.md. At ss_cold_rc_low the wake peak is 0.637 V, 13 mV under the limit.

The band margin at ss_cold_rc_low is 3.59%, above the 3% goal of the drawn ring but the smallest of these runs.

## Not run

The startup, supply, noise and model benches were not run at the crossings. Bench macro ran only at the band ends of ff_cold.
