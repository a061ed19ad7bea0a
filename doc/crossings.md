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

All runs used the extraction that `make layout pex` writes from the committed layout/tileclock_ring.tcl and ip/ of this version, which holds the well drive; each run's cells.spice holds the netlist it used. The D2S, the buffer and the sequencer are simulated from their schematics and the Yosys netlist.

## Results

All figures are from `make crossings` (run folders build/crossings/ranges, skewed and band_ends).

| Bench, figure | ff_hot_1v62 | ss_cold_1v98 | ss_cold_rc_low | ff_cold_rc_high |
|---|---|---|---|---|
| trim, chosen band | 1 | 1 | 0 | 2 |
| trim, f_low_mhz (at most 218) | 176.86 | 199.54 | 152.63 | 208.71 |
| trim, f_high_mhz (at least 294) | 322.68 | 346.63 | 311.48 | 325.94 |
| trim, margin_pct | 9.75 | 8.47 | 5.94 | 4.26 |
| duty, duty_pct (42 to 58) | 52.69 | 49.51 | 49.55 | 51.66 |
| duty, bias_max_v | 0.186 | 0.623 | 0.604 | 0.553 |
| d2s, chain_duty_min_pct (at least 42) | 49.49 | 48.39 | 45.75 | 48.42 |
| d2s, chain_duty_max_pct (at most 58) | 54.09 | 50.91 | 48.64 | 54.04 |
| buf, duty_clk at 218 to 294 MHz (42 to 58) | 49.54 to 49.66 | 49.90 to 49.93 | 49.15 to 49.37 | 49.68 to 49.76 |
| en_fall, partial_pulses (at most 0) | 0 | 0 | 0 | 0 |
| sleep, idd_ua (at most 2) | 0.500 | 0.706 | 0.390 | 0.842 |
| wellbias, vnw_bias_v running | 0.186 | 0.622 | 0.603 | 0.553 |
| wellbias, vpw_bias_v running | 0.000 | 0.427 | 0.568 | 0.309 |
| wellbias, vnw_bias_wake_max_v | 0.188 | 0.624 | 0.605 | 0.555 |
| wellbias, vpw_bias_wake_max_v | 0.010 | 0.462 | 0.594 | 0.344 |
| wellbias, wells within 10 mV after ring_en (ns) | 7.0 | 13.0 | 28.5 | 9.4 |
| wellbias, drive current running (uA) | 71.3 | 156.3 | 80.6 | 178.1 |

| Bench, figure | sf | fs |
|---|---|---|
| duty, chosen band | 0 | 1 |
| duty, duty_pct (42 to 58) | 52.24 | 49.09 |
| duty, bias_max_v | 0.502 | 0.403 |
| d2s, chain_duty_min_pct | 48.32 | 48.41 |
| d2s, chain_duty_max_pct | 52.38 | 51.88 |
| buf, duty_clk at 218 to 294 MHz | 50.24 to 50.33 | 49.23 to 49.43 |

| Bench, figure | ff_cold_vc_0v2 | ff_cold_vc_1v4 |
|---|---|---|
| chosen band | 3 | 3 |
| f_out_mhz after READY | 306.75 | 200.93 |
| settle_ns | 23.93 | 24.01 |
| ready_ns (at most 150) | 65.04 | 95.15 |
| runt_pulses (at most 0) | 0 | 0 |
| en_fall_lockups | 0 | 0 |
| supply_mw | 4.61 | 4.20 |
| bias_max_v | 0.554 | 0.555 |

Every locked row that these benches feed was met at every crossing, apart from main, main_tt and power at the two band ends. There VC is held at an end of the band on purpose, so f_out_mhz is not 256 MHz and those rows do not apply; `make crossings` exits non-zero for that reason. The power row of the specification is judged at typical, 1.8 V and 27 C at 256 MHz (2.80 mW in the CI run); at ff_cold, 1.98 V and -40 C the macro draws 4.61 mW at the top of its band (306.75 MHz) and 4.48 mW at 256 MHz (bench macro in the CI run), of which the well drive takes 178 uA, about 0.35 mW. The macro woke, counted and gated without a runt or a lock-up at 307 MHz, the top of its chosen band at ff_cold, and at 201 MHz.

The settle_ns of each band-end run is the worst of its three wakes, of which the wake at VC 1.4 V is common to both.

## Misses

None of the rows at these crossings is missed. Before the well drive, the n-well bias passed 0.65 V at ss_cold_1v98 (ss, 1.98 V, -40 C): VDD - VNW was 0.656 V with the ring running and 0.674 V at the wake with the former generator (doc/failures/crossing-nwell-bias.md, with its three attempts). With the drive it is 0.622 V running and 0.624 V at the wake, bench duty saw 0.623 V and the trim search 0.621 V. No row of benches/crossings.toml limits the bias; the figures are read from the table above against the 0.65 V of the plan. The largest bias at these crossings is 0.624 V (ss_cold_1v98), and at ss_cold_rc_low 0.605 V.

The band margin at ff_cold_rc_high is 4.26%, above the 3% goal of the drawn ring and the smallest of these runs. At ss_cold_rc_low the wells take 28.5 ns after ring_en to come within 10 mV, the longest of these runs and inside the 40 ns settle row.

## Not run

The startup, supply, noise, inject and model benches were not run at the crossings. Bench macro ran only at the band ends of ff_cold.
