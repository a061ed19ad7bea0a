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

The ring core was being resized while these runs were made, so they did not all see the same extraction of build/pex/tileclock_ring.spice. The runs of ranges used the extraction written at 13:04 UTC, with xsense of tileclock_bias still at W 0.42 um and L 20 um. The duty runs of skewed used a later one with xsense at W 0.5 um, and the runs of band_ends the one written at 13:27 UTC, again with other changes to the bias. All three are uncommitted states on top of commit 08f7d7a, and each run's cells.spice holds the netlist it used. The D2S, the buffer and the sequencer are simulated from their schematics and the Yosys netlist.

## Results

All figures are from `make crossings CROSSINGS_OUT=build/seqruns/crossings`, in the folders ranges, skewed and band_ends below it.

| Bench, figure | ff_hot_1v62 | ss_cold_1v98 | ss_cold_rc_low | ff_cold_rc_high |
|---|---|---|---|---|
| trim, chosen band | 1 | 1 | 0 | 2 |
| trim, f_low_mhz (at most 218) | 175.10 | 192.24 | 149.39 | 206.29 |
| trim, f_high_mhz (at least 294) | 319.64 | 335.85 | 306.07 | 324.55 |
| trim, margin_pct | 8.72 | 11.82 | 4.11 | 5.37 |
| duty, duty_pct (42 to 58) | 51.79 | 49.32 | 48.78 | 51.23 |
| duty, bias_max_v | 0.208 | 0.671 | 0.635 | 0.574 |
| d2s, chain_duty_min_pct (at least 42) | 49.49 | 48.39 | 45.75 | 48.42 |
| d2s, chain_duty_max_pct (at most 58) | 54.09 | 50.91 | 48.64 | 54.04 |
| buf, duty_clk at 218 to 294 MHz (42 to 58) | 49.54 to 49.66 | 49.90 to 49.93 | 49.15 to 49.37 | 49.68 to 49.76 |
| en_fall, partial_pulses (at most 0) | 0 | 0 | 0 | 0 |
| sleep, idd_ua (at most 2) | 0.626 | 0.659 | 0.328 | 0.926 |
| wellbias, vnw_bias_v running | 0.207 | 0.656 | 0.618 | 0.560 |
| wellbias, vpw_bias_v running | 0.022 | 0.332 | 0.576 | 0.310 |
| wellbias, vnw_bias_wake_max_v | 0.209 | 0.672 | 0.636 | 0.575 |

| Bench, figure | sf | fs |
|---|---|---|
| duty, chosen band | 0 | 1 |
| duty, duty_pct (42 to 58) | 52.34 | 49.46 |
| duty, bias_max_v | 0.540 | 0.388 |
| d2s, chain_duty_min_pct | 48.32 | 48.41 |
| d2s, chain_duty_max_pct | 52.38 | 51.88 |
| buf, duty_clk at 218 to 294 MHz | 50.24 to 50.33 | 49.23 to 49.43 |

| Bench, figure | ff_cold_vc_0v2 | ff_cold_vc_1v4 |
|---|---|---|
| chosen band | 3 | 3 |
| f_out_mhz after READY | 302.89 | 197.22 |
| settle_ns | 23.66 | 23.66 |
| ready_ns (at most 150) | 57.31 | 84.53 |
| runt_pulses (at most 0) | 0 | 0 |
| en_fall_lockups | 0 | 0 |
| supply_mw | 4.04 | 3.69 |
| bias_max_v | 0.646 | 0.647 |

Every locked row that these benches feed was met at every crossing, apart from main and main_tt at the two band ends. There VC is held at an end of the band on purpose, so f_out_mhz is not 256 MHz and those rows do not apply. The macro woke, counted and gated without a runt or a lock-up at 303 MHz, the top of its chosen band at ff_cold, and at 197 MHz.

The settle_ns of both band-end runs is the same 23.66 ns. It is the worst of the three wakes of each run, and the wake at VC 1.4 V is common to both.

## Misses

The n-well bias is over 0.65 V at ss_cold_1v98. The well bias generator holds VDD - VNW at 0.656 V with the ring running and reaches 0.672 V in the wake (wellbias), and bench duty saw 0.671 V. At ss_cold_rc_low the wake peak is 0.636 V, 14 mV under the limit. No row of benches/crossings.toml limits the bias, but the architecture's 0.65 V would be missed at ss_cold_1v98, in tileclock_bias. These runs had the generator of 13:04 UTC, before its last changes.

The band-0 margin at ss_cold_rc_low is 4.1%, above the 3% goal of the drawn ring but the smallest of these runs.

## Not run

The startup, supply, noise and model benches were not run at the crossings. Bench macro ran only at the band ends of ff_cold.
