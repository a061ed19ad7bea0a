# tileclock

tileclock is a power-gated, voltage-controlled ring oscillator macro on SKY130. It is the 256 MHz counter clock of a digital PWM in a power-management chip (2 MHz switching with 128 steps), and runs from one rail of 1.62 to 1.98 V over -40 to 125 C. Two static band pins choose one of four MIM capacitor settings, the control voltage VC (0.2 to 1.4 V from a 10 kOhm source) tunes within the band, EN wakes the ring from a held state, and READY rises with the first whole pulse at CLK.

The ring is a three-stage dual-delay-path ring of self-biased pseudo-differential cells. Each cell has an NMOS main pair driven by the previous stage and a PMOS auxiliary pair driven by the stage two back, with cross-coupled and diode-connected PMOS loads and pfet_01v8 varactors on every output.

```
  VC --10k--+        BAND1 BAND0
            |             |
      +-----v-------------v--------------------------+
      | tileclock_ring                               |
      |  3 x tileclock_cell, 3 x tileclock_band,     |
      |  footer, start kick, dummy D2S loads         |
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

Schematic figures (estimated wire loads and junction areas) from `signoff run signoff/tileclock.toml`, run by `make check` in a clean clone of this version. No figure comes from the model yet, and no block is drawn yet. "Worst" is the worst of the five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot), or of the 20 mismatch samples at tt.

| Row | Limit | tt | Worst (corner) | Status |
|---|---|---|---|---|
| main_tt: CLK frequency after READY | 253.44 to 258.56 MHz | 256.25 MHz | | met |
| main: the same at every corner | 253.44 to 258.56 MHz | 256.25 MHz | 184.28 MHz (ss_cold) | missed at ss_cold, pending |
| range_low: lowest frequency in the chosen band | at most 218 MHz | 161.52 MHz | 216.15 MHz (ff_hot) | met |
| range_high: highest frequency in the chosen band | at least 294 MHz | 420.96 MHz | 184.36 MHz (ss_cold) | missed at ss_cold, pending |
| settle: EN rise to the period within 2% | at most 40 ns | 23.44 ns | 40.60 ns (ss_cold) | missed at ss_cold, pending |
| ready: EN rise to READY | at most 150 ns | 67.29 ns | 102.75 ns (ss_cold) | met |
| runt: CLK runt pulses | 0 | 0 | 0 | met |
| sleep: analog supply current with EN low | at most 2 uA | 0.110 uA | 0.215 uA (ff_hot) | met |
| duty: CLK duty cycle into 0.5 pF | 42 to 58% | 49.42% | 46.54% (ss_cold) | met |
| duty_mismatch: 20 samples at tt | 42 to 58% | | 48.05 to 51.72% | met |
| power: supply power at 256 MHz | at most 4.5 mW | 1.91 mW | | met |
| phase_noise: at 1 MHz offset, estimate from .noise | at most -100 dBc/Hz | -105.39 dBc/Hz | | met |
| startup: supply ramp to full swing, noise alone | at most 100 ns | 31.09 ns | 212.75 ns (ss_cold) | missed at ss_cold, pending |
| supply_shift (stretch): frequency over 1.62 to 1.98 V | at most 10% | 65.4% | 76.4% (ss_cold) | missed, stretch |
| phase_noise_stretch (stretch) | at most -105 dBc/Hz | -105.39 dBc/Hz | | met |
| model, seq_bench, seq_reset, flow_setup, flow_hold, flow_route | | | | not built yet, pending |

The open items, with their reasons, are in signoff/pending. The datasheet (doc/datasheet.md) has the curves.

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

EN must be low while VDD ramps.

## Use

The whole macro at typical (band search, VC set for 256 MHz, wake from EN, EN falling across one period) runs with

    make macro

and the tests, with signoff on every configuration, run with

    make check

Block benches for design work (cellop, cv, ring, d2s, buf, seq_gates, en_fall_sweep in benches/blocks.toml) run outside CI with `make block BENCH=ring CORNER=ss_cold`. The datasheet plots in doc/plots/ are generated files, made by `make plots PYTHON=...` (scripts/plots.py, which needs matplotlib) from the run folder of the last signoff run.

Both main commands need the tools of the machine image: ngspice 45, Yosys with read_slang, tclsh with tcltest, the SKY130 kit under `$PDK_ROOT` and `signoff`, the project's sign-off command. `.ci/run` installs what Debian provides and calls `make check`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item is on the list in `signoff/pending`, which `make check` prints.

## Files

| Path | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block, with the reason for each size beside the device |
| rtl/tileclock_seq.sv | the wake-up sequencer, synthesised by `make` to build/seq/ |
| benches/ | ngspice decks and Tcl command benches, one a figure group |
| scripts/ | the measurement code (measure.tcl), the ngspice runner and the trim search |
| tests/ | tcltest cases of the measurement code on synthetic waveforms |
| signoff/ | the signoff configuration, the locked limits and the open items |
| doc/ | the datasheet, the first measurement, the review findings and the design failure notes (doc/failures/) |
| doc/plots/ | datasheet plots, generated by scripts/plots.py |
