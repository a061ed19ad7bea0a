# tileclock

tileclock is a power-gated, voltage-controlled ring oscillator macro on SKY130. It is the 256 MHz counter clock of a digital PWM in a power-management chip (2 MHz switching with 128 steps), and runs from one rail of 1.62 to 1.98 V over -40 to 125 C. Two static band pins choose one of four MIM capacitor settings, the control voltage VC (0.2 to 1.4 V from a 10 kOhm source) tunes within the band, EN wakes the ring from a held state, and READY rises with the first whole pulse at CLK.

The ring is a three-stage dual-delay-path ring of self-biased pseudo-differential cells. Each cell has an NMOS main pair driven by the previous stage and a PMOS auxiliary pair driven by the stage two back, with cross-coupled and diode-connected PMOS loads and pfet_01v8 varactors on every output. A well bias generator inside the ring core forward-biases the loads' n-well (VNW below VDD) and the main pairs' p-well over deep n-well (VPW above VSS) where the supply leaves the cell little headroom, so that four bands cover 218 to 294 MHz at every corner.

```
  VC --10k--+        BAND1 BAND0
            |             |
      +-----v-------------v--------------------------+
      | tileclock_ring (drawn)                       |
      |  3 x tileclock_cell, 3 x tileclock_band,     |
      |  tileclock_bias (VNW, VPW), footer,          |
      |  start kick, dummy D2S loads                 |
      +------------------+---------------------------+
            ring_en ^    | s3p s3n
                    |  +-v-------------+   clk_int
                    +--+ tileclock_d2s +------------+
                    |  +---------------+            |
  EN -------------+-+-------------------------------v--+
                  | tileclock_seq (sky130_fd_sc_hd):   |---> READY
                  | sync, count 16, clock gate         |
                  +-----------------+------------------+
                                    | clk_gated
                             +------v--------+
                             | tileclock_buf +---> CLK (0.5 pF)
                             +---------------+
```

## Results

All figures are from the clean-clone CI run of this version (`bash .ci/run`, which runs `make check`: `signoff run signoff/tileclock.toml` and `signoff run signoff/tileclock_ring.toml`). The ring core is simulated from its drawn layout: Magic's extraction completed with the well junctions by `make pex` (build/pex/tileclock_ring.spice). The D2S, the CLK buffer and the sequencer are not drawn and are simulated from ip/ and from the Yosys netlist of the kit cells, so signoff labels every row of signoff/tileclock.toml "schematic"; the rows of signoff/tileclock_ring.toml, which hold the ring with its D2S load alone, are labelled "layout". No figure comes from the model yet. "Worst" is the worst of the five corners (tt; ss_cold and ss_hot at 1.62 V, -40 and 125 C; ff_cold and ff_hot at 1.98 V, -40 and 125 C), or of the 20 mismatch samples at tt.

| Row | Limit | Source | tt | Worst (corner) | Margin | Status |
|---|---|---|---|---|---|---|
| main_tt: CLK frequency after READY | 253.44 to 258.56 MHz | extracted ring | 255.84 MHz | | | met |
| main: the same at every corner | 253.44 to 258.56 MHz | extracted ring | 255.84 MHz | 255.69 MHz (ff_cold) | 0.9% to the edge | met |
| range_low: lowest frequency of the chosen band | at most 218 MHz | extracted ring | 176.28 MHz | 210.82 MHz (ff_hot) | 3.3% | met |
| range_high: highest frequency of the chosen band | at least 294 MHz | extracted ring | 316.29 MHz | 303.53 MHz (ss_cold) | 3.2% | met |
| coverage (tileclock_ring, goal at least 3%) | at least 0% | extracted ring | 7.58% | 3.24% (ss_cold) | 0.24 points over the goal | met |
| settle: EN rise to the period within 2% | at most 40 ns | extracted ring | 27.96 ns | 30.03 ns (ss_hot) | 25% | met |
| ready: EN rise to READY | at most 150 ns | extracted ring | 67.20 ns | 84.64 ns (ss_cold) | 44% | met |
| runt: CLK runt pulses, power-up and wakes | 0 | extracted ring | 0 | 0 | | met |
| en_fall: partial pulses, EN fall in 10 ps steps (own row) | 0 | gate netlist | 0 | 0 | | met |
| sleep: analog supply current with EN low | at most 2 uA | extracted ring | 0.573 uA | 1.261 uA (ff_hot) | 37% | met |
| duty: CLK duty cycle into 0.5 pF | 42 to 58% | extracted ring | 50.89% | 52.03% (ff_hot) | 6.0 points | met |
| duty_mismatch: 20 samples at tt | 42 to 58% | extracted ring | | 47.66 to 52.58% | 5.4 points | met |
| power: supply power at 256 MHz | at most 4.5 mW | extracted ring | 2.51 mW | | 44% | met |
| phase_noise: at 1 MHz, estimate from .noise | at most -100 dBc/Hz | schematic cell | -103.32 dBc/Hz | | 3.3 dB | met |
| startup: supply ramp to full swing, noise alone | at most 100 ns | extracted ring | 8.77 ns | 26.19 ns (ss_cold) | 74% | met |
| bias_wake: largest well forward bias in bench macro (own row) | at most 0.65 V | extracted ring | 0.482 V | 0.633 V (ss_cold) | 17 mV | met |
| wells_bias: the same in bench wellbias (own row) | at most 0.65 V | extracted ring | 0.484 V | 0.634 V (ss_cold) | 16 mV | met |
| bias_mismatch: the same over 20 samples at tt (own row) | at most 0.65 V | extracted ring | | 0.443 to 0.507 V | 143 mV | met |
| bias_loop_pm: phase margin of the p-well loop (own row) | at least 45 deg | schematic generator | 108.2 deg | 99.7 deg (ff_cold) | 54.7 deg | met |
| supply_shift (stretch): frequency over 1.62 to 1.98 V | at most 10% | extracted ring | 50.6% | 53.5% (ss_cold) | | missed, stretch |
| phase_noise_stretch (stretch) | at most -105 dBc/Hz | schematic cell | -103.32 dBc/Hz | | | missed, stretch |
| model, seq_bench, seq_reset, flow_setup, flow_hold, flow_route | | | | | | not built yet, pending |

bias_loop_pm is 180 deg at ss_cold, ss_hot and ff_hot, where the loop gain stays under 0 dB at every frequency because the p-well rests on its clamp or on VSS. The ring core has zero DRC errors and an LVS match in `signoff run signoff/tileclock_ring.toml`, which ends SIGNOFF PASS; signoff/tileclock.toml ends SIGNOFF OPEN with the items of signoff/pending. The whole CI run took 18 minutes on 8 cores. The table that `make check` prints after each configuration gives 90.3 CPU minutes of benches for signoff/tileclock.toml (duty 35.4, macro 31.5, en_fall 9.7) and 3.1 for signoff/tileclock_ring.toml; for a plain deck it counts the analysis time that ngspice reports for its last analysis only, so bench startup, which runs for about 3.7 minutes a corner, appears as 1.0 minute in all.

The open items, with their reasons, are in signoff/pending. The datasheet (doc/datasheet.md) has the curves and the well bias at each corner, doc/design_review.rst what each review finding is covered by, doc/crossings.md and doc/mismatch.md the runs outside CI, and doc/failures/ a note on each design failure with its cause and fix.

## Layout

The ring core, 120.1 by 101.7 um, is drawn by layout/tileclock_ring.tcl (Magic with the kit's device generators); doc/layout.md describes its floorplan, matching, wells and extraction.

![ring core layout](doc/plots/ring_layout.png)

## Ports

| Port | Direction | Range | Description |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | the one rail of every block |
| VSS | ground | | |
| VC | analog input | 0.2 to 1.4 V | tuning voltage, from a 10 kOhm source |
| BAND1, BAND0 | static input | VSS or VDD | band code, BAND1 is the MSB, 3 is the lowest band |
| EN | asynchronous input | VSS or VDD | high runs the ring, low resets the sequencer and holds the ring |
| CLK | output | 0.5 pF | the gated clock |
| READY | output | 50 fF | high while CLK runs |

EN must be low while VDD ramps, and should rise no sooner than 15 us after VDD is good, once the wells have reached their bias (doc/datasheet.md, Power-up and well bias).

## Use

The whole macro at typical (layout and extraction of the ring core, band search, VC set for 256 MHz, power-up, wake from EN, EN falling across one period) runs with

    make macro

and the tests, with signoff on every configuration, run with

    make check

Other targets, outside CI:

| Target | Does |
|---|---|
| `make layout`, `make pex` | draw the ring core (build/layout/tileclock_ring.gds) and write its completed extraction (build/pex/tileclock_ring.spice) |
| `make layout_png` | the layout plot doc/plots/ring_layout.png, with the klayout module of `$PYTHON_EXE` |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges (doc/crossings.md) |
| `make mismatch` | the trim search over 20 fixed-seed mismatch samples at tt (doc/mismatch.md) |
| `make block BENCH=ring CORNER=ss_cold` | one block bench of benches/blocks.toml (cellop, cv, ring, d2s, buf, seq_gates, en_fall_sweep) |
| `make plots PYTHON=...` | the datasheet plots in doc/plots/ from the run folder of the last signoff run (scripts/plots.py, which needs matplotlib) |

Both main commands need the tools of the machine image: ngspice 45, Yosys with read_slang, Magic, netgen, tclsh with tcltest, the SKY130 kit under `$PDK_ROOT` and `signoff`, the project's sign-off command. `.ci/run` installs what Debian provides and calls `make check`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item is on the list in `signoff/pending`, which `make check` prints.

## Files

| Path | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block, with the reason for each size beside the device |
| layout/ | the Magic script that draws the ring core |
| rtl/tileclock_seq.sv | the wake-up sequencer, synthesised by `make` to build/seq/ |
| benches/ | ngspice decks and Tcl command benches, one a figure group |
| scripts/ | the measurement code (measure.tcl), the ngspice runner, the trim search, the well junctions of the extraction (ring_wells.tcl) and the layout plot |
| tests/ | tcltest cases of the measurement code on synthetic waveforms (cases/), and the planted faults (faults/) |
| signoff/ | the two signoff configurations, the locked limits and the open items |
| doc/ | the datasheet, the layout, the first measurement, the review findings, the crossings and mismatch runs and the design failure notes (doc/failures/) |
| doc/plots/ | datasheet plots, generated by scripts/plots.py, and the layout plot, generated by scripts/layout_png.py |
