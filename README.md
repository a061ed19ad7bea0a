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

RESULTS_TABLE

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

Both need the tools of the machine image: ngspice 45, Yosys with read_slang, tclsh with tcltest, the SKY130 kit under `$PDK_ROOT` and `signoff`, the project's sign-off command. `.ci/run` installs what Debian provides and calls `make check`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item is on the list in `signoff/pending`, which `make check` prints.

## Files

| Path | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block, with the reason for each size beside the device |
| rtl/tileclock_seq.sv | the wake-up sequencer, synthesised by `make` to build/seq/ |
| benches/ | ngspice decks and Tcl command benches, one a figure group |
| scripts/ | the measurement code (measure.tcl), the ngspice runner and the trim search |
| tests/ | tcltest cases of the measurement code on synthetic waveforms |
| signoff/ | the signoff configuration, the locked limits and the open items |
| doc/ | the first measurement, the review findings and the design failure notes |
