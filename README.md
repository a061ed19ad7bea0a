# tileclock

tileclock is a power-gated, voltage-controlled ring oscillator macro on SKY130. It is the 256 MHz counter clock of a digital PWM in a power-management chip (2 MHz switching with 128 steps), and runs from one rail of 1.62 to 1.98 V over -40 to 125 C. Two static band pins choose one of four MIM capacitor settings, the control voltage VC (0.2 to 1.4 V from a 10 kOhm source) tunes within the band, EN wakes the ring from a held state, and READY rises with the first whole pulse at CLK.

The ring is a three-stage dual-delay-path ring of self-biased pseudo-differential cells. Each cell has an NMOS main pair driven by the previous stage and a PMOS auxiliary pair driven by the stage two back, with cross-coupled and diode-connected PMOS loads and pfet_01v8 varactors on every output. A well drive inside the ring core forward-biases the loads' n-well (VNW below VDD) and the main pairs' p-well over deep n-well (VPW above VSS) where the supply leaves the cell little headroom, so that four bands cover 218 to 294 MHz at every corner. It holds each well from a low impedance while the ring runs, so that current injected into the substrate does not move the bias, and puts both wells on their rails in sleep; guard rings to VSS and VDD surround the forward-biased wells.

```
  VC --10k--+        BAND1 BAND0
            |             |
      +-----v-------------v--------------------------+
      | tileclock_ring (drawn)                       |
      |  3 x tileclock_cell, 3 x tileclock_band,     |
      |  tileclock_bias: well drive (VNW, VPW),      |
      |  guard rings, footer, start kick,            |
      |  dummy D2S loads                             |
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

All figures are from the clean-clone CI run of this version (`bash .ci/run`, which runs `make check`: `signoff run signoff/tileclock.toml` and `signoff run signoff/tileclock_ring.toml`). The ring core is simulated from its drawn layout: Magic's extraction completed with the well junctions by `make pex` (build/pex/tileclock_ring.spice). The D2S and the CLK buffer are not drawn and come from ip/, and the sequencer is its routed netlist from the flow (`make flow`), so signoff labels the transistor rows of signoff/tileclock.toml "schematic"; the rows of signoff/tileclock_ring.toml, which hold the ring with its D2S load alone, are labelled "layout". "Worst" is the worst of the five corners (tt; ss_cold and ss_hot at 1.62 V, -40 and 125 C; ff_cold and ff_hot at 1.98 V, -40 and 125 C), or of the 20 mismatch samples at tt.

| Row | Limit | Source | tt | Worst (corner) | Margin | Status |
|---|---|---|---|---|---|---|
| main_tt: CLK frequency after READY | 253.44 to 258.56 MHz | extracted ring | 255.90 MHz | | | met |
| main: the same at every corner | 253.44 to 258.56 MHz | extracted ring | 255.90 MHz | 255.75 MHz (ss_cold) | 0.9% to the edge | met |
| range_low: lowest frequency of the chosen band | at most 218 MHz | extracted ring | 177.35 MHz | 208.65 MHz (ff_hot) | 4.3% | met |
| range_high: highest frequency of the chosen band | at least 294 MHz | extracted ring | 319.85 MHz | 306.91 MHz (ff_cold) | 4.4% | met |
| coverage (tileclock_ring, goal at least 3%) | at least 0% | extracted ring | 8.79% | 4.29% (ff_hot) | 1.29 points over the goal | met |
| coverage_mismatch_ss_cold (tileclock_ring, own row): 20 samples at ss_cold | at least 0% | extracted ring | | 3.10% (sample 12) | every sample covered | met |
| settle: EN rise to the period within 2% | at most 40 ns | extracted ring | 28.03 ns | 28.45 ns (ss_hot) | 29% | met |
| ready: EN rise to READY | at most 150 ns | extracted ring | 70.54 ns | 85.44 ns (ss_cold) | 43% | met |
| runt: CLK runt pulses, wakes, and power-up with both latches at 1 | 0 | extracted ring | 0 | 0 | | met |
| en_fall: partial pulses, EN fall in 10 ps steps (own row) | 0 | routed gates | 0 | 0 | | met |
| sleep: analog supply current with EN low | at most 2 uA | extracted ring | 0.550 uA | 0.971 uA (ff_hot) | 51% | met |
| duty: CLK duty cycle into 0.5 pF | 42 to 58% | extracted ring | 50.78% | 52.65% (ff_hot) | 5.4 points | met |
| duty_mismatch: 20 samples at tt | 42 to 58% | extracted ring | | 48.47 to 54.52% | 3.5 points | met |
| power: supply power at 256 MHz, well drive included | at most 4.5 mW | extracted ring | 2.80 mW | | 38% | met |
| phase_noise: at 1 MHz, estimate from .noise | at most -100 dBc/Hz | schematic cell | -102.76 dBc/Hz | | 2.8 dB | met |
| startup: supply ramp to full swing, noise alone | at most 100 ns | extracted ring | 15.44 ns | 40.83 ns (ss_cold) | 59% | met |
| model: model against transistors, five VC points | at most 3% | model | 0.73% | 0.96% (ss_hot) | 2.04 points | met |
| seq_bench: sequencer testbench failures | 0 | model | 0 | | | met |
| seq_reset: X or Z outputs after reset | 0 | model | 0 | | | met |
| seq_wake: wake failures in the reset test (own row) | 0 | model | 0 | | | met |
| seq_sleep_pulses: most CLK pulses in sleep after power-up (own row) | at most 1 | model | 1 | | | met |
| flow_setup: setup slack, slow Liberty, 5% derate | at least 0 ns | Liberty, routed | 0.192 ns | | | met |
| flow_hold: hold slack, fast Liberty, 5% derate | at least 0 ns | Liberty, routed | 0.211 ns | | | met |
| flow_route: router DRC and antenna violations | 0 | routed | 0 | | | met |
| seq_leakage (reported): sequencer leakage, ff_100C_1v95 | no limit | Liberty | 566.7 nW | | | reported |
| bias_wake: largest well forward bias in bench macro (own row) | at most 0.65 V | extracted ring | 0.454 V | 0.605 V (ss_cold) | 45 mV | met |
| wells_bias: the same in bench wellbias (own row) | at most 0.65 V | extracted ring | 0.455 V | 0.605 V (ss_cold) | 45 mV | met |
| bias_mismatch: the same over 20 samples at tt, bench duty (own row) | at most 0.65 V | extracted ring | | 0.452 to 0.454 V | 196 mV | met |
| bias_mismatch_ss_cold: bench wellbias over 20 samples at ss_cold (own row) | at most 0.65 V | extracted ring | | 0.605 to 0.610 V | 40 mV | met |
| bias_loop_pm: phase margin of the p-well level loop (own row) | at least 45 deg | extracted ring | 180 deg | 180 deg | | met |
| drive_loop_pm: phase margin of the p-well follower (own row) | at least 45 deg | extracted ring | 68.5 deg | 50.8 deg (ss_cold) | 5.8 deg | met |
| inject_nw_dc: n-well shift for 20 uA out of the well (own row) | at most 30 mV | extracted ring | 11.7 mV | 25.4 mV (ss_hot) | 4.6 mV | met |
| inject_pw_dc: p-well shift for 20 uA into the well (own row) | at most 30 mV | extracted ring | 6.8 mV | 11.7 mV (ss_hot) | 18.3 mV | met |
| inject_1pc: largest bias after 1 pC into either well (own row) | at most 0.65 V | extracted ring | 0.494 V | 0.636 V (ss_cold) | 14 mV | met |
| inject_10pc_recovery: change 1 us after 10 pC (own row) | at most 10 mV | extracted ring | 2.55 mV | 3.02 mV (ff_cold) | 7.0 mV | met |
| inject_10pc_running: ring stopped after 10 pC (own row) | 0 | extracted ring | 0 | 0 | | met |
| inject_10pc_peak (reported): largest bias during 10 pC (own row) | no limit | extracted ring | 0.893 V | 0.984 V (ss_cold) | | reported |
| inject_sleep: largest bias in sleep with 20 uA into either well (own row) | at most 0.1 V | extracted ring | 0.035 V | 0.046 V (ss_cold) | 54 mV | met |
| supply_shift (stretch): frequency over 1.62 to 1.98 V | at most 10% | extracted ring | 47.1% | 55.1% (ss_cold) | | missed, stretch |
| phase_noise_stretch (stretch) | at most -105 dBc/Hz | schematic cell | -102.76 dBc/Hz | | | missed, stretch |

The sequencer's leakage stands beside the sleep row: 566.7 nW from the ff_100C_1v95 Liberty, and 0.078 uA in transistor simulation of the routed netlist at ff_hot in bench sleep, on its own supply and outside the 0.971 uA of the analog blocks. A phase margin of 180 deg means that the loop gain stays under 0 dB at every frequency: the level loop at every corner, and the follower at ss_hot and ff_hot, where the p-well rests on VSS. The ring core has zero DRC errors and an LVS match in `signoff run signoff/tileclock_ring.toml`. Both configurations end SIGNOFF PASS, and every planted fault is caught: the D2S enable tied high (sleep), the double band capacitor drawn with a unit's area (range_low at ff_cold and ff_hot), the sequencer counting 15 edges (seq_bench), and a missing band switch contact in the layout (lvs). The whole CI run took 22 minutes 4 seconds on 8 cores (146 CPU minutes). The table that `make check` prints after each configuration gives 118.5 CPU minutes of benches for signoff/tileclock.toml (duty 34.5, macro 33.5, model 11.5, en_fall 10.9, startup 6.8, inject 6.2) and 16.1 for signoff/tileclock_ring.toml (bench coverage at the five corners and over the 20 samples at ss_cold); for a plain deck it sums the analysis times that ngspice reports.

The open items, with their reasons, are in signoff/pending: the two missed stretch rows, and the rows of signoff/tileclock_out.limits.toml and signoff/tileclock_macro.limits.toml, whose blocks (the drawn D2S and buffer, the assembled macro) are not built yet. The datasheet (doc/datasheet.md) has the curves, the well drive at each corner, the sequencer and the model, doc/design_review.rst what each review finding is covered by, doc/crossings.md and doc/mismatch.md the runs outside CI, and doc/failures/ a note on each design failure with its cause and fix.

## Layout

The ring core, 125.3 by 97.0 um, is drawn by layout/tileclock_ring.tcl (Magic with the kit's device generators); doc/layout.md describes its floorplan, matching, wells, guard rings and extraction.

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

EN must be low while VDD ramps. A wake before the well drive's p-well level is set runs at the frequency of the partly set p-well (doc/datasheet.md, Power-up and well drive).

## Use

The whole macro at typical (layout and extraction of the ring core, the sequencer through the flow, band search, VC set for 256 MHz, power-up, wake from EN, EN falling across one period) runs with

    make macro

and the tests, with signoff on every configuration, run with

    make check

Other targets, outside CI:

| Target | Does |
|---|---|
| `make layout`, `make pex` | draw the ring core (build/layout/tileclock_ring.gds) and write its completed extraction (build/pex/tileclock_ring.spice), which scripts/ring_compare.tcl then compares with the schematic device by device (widths, junction areas, capacitor sizes; build/pex/compare.log) |
| `make flow` | the sequencer through the stock OpenROAD flow (flow/run.sh, results under build/flow/), its routed netlist with the SPEF wire loads (build/flow/tileclock_seq.spice) and its clk to clk_gated path (build/flow/tileclock_clock_path.spice) |
| `make model-tables` | the model's table at each of the five corners, build/model/tileclock_CORNER.tbl (bench model, about 3 CPU minutes a corner) |
| `make sleep_settled` | the sleep current at the five corners once the held nodes have stopped drifting (benches/sleep_settled.sp) |
| `make layout_png` | the layout plot doc/plots/ring_layout.png, with the klayout module of `$PYTHON_EXE` |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges (doc/crossings.md) |
| `make mismatch` | the trim search over 20 fixed-seed mismatch samples at tt (doc/mismatch.md) |
| `make block BENCH=ring CORNER=ss_cold` | one block bench of benches/blocks.toml (cellop, cv, ring, d2s, buf, seq_gates, en_fall_sweep) |
| `make plots PYTHON=...` | the datasheet plots in doc/plots/ from the run folder of the last signoff run (scripts/plots.py, which needs matplotlib) |

### The model in a PWM simulation

The real-number model (model/tileclock_model.sv) takes VDD and VC as reals, the band pins and EN, and gives CLK and READY from the sequencer's own RTL. It reads one table file for one corner, which `make model-tables` builds from transistor runs of the extracted ring. In Icarus:

    iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -o pwm_tb.vvp pwm_tb.sv \
        model/tileclock_model.sv rtl/tileclock_seq.sv \
        $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v \
        $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v
    vvp -n pwm_tb.vvp

with `tileclock_model #(.TABLE("build/model/tileclock_tt.tbl")) clock (.vdd(vdd), .vc(vc), .band1(band1), .band0(band0), .en(en), .clk(clk), .ready(ready));` in pwm_tb.sv. TABLE is the path of one corner's table; FUNCTIONAL selects the kit's functional cell models and the empty UNIT_DELAY gives them zero delay. doc/datasheet.md (Real-number model) gives its equations and its error against the transistors at each corner.

Both main commands need the tools of the machine image: ngspice 45, Yosys with read_slang, Magic, netgen, Icarus Verilog, OpenROAD with the ORFS flow under `$FLOW_HOME`, tclsh with tcltest, the SKY130 kit under `$PDK_ROOT` and `signoff`, the project's sign-off command. `.ci/run` installs what Debian provides and calls `make check`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item is on the list in `signoff/pending`, which `make check` prints.

## Files

| Path | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block, with the reason for each size beside the device |
| layout/ | the Magic script that draws the ring core |
| rtl/tileclock_seq.sv | the wake-up sequencer, synthesised by `make` to build/seq/ and taken through the flow to build/flow/ |
| flow/ | the ORFS design configuration, constraints and run script of the sequencer, and the OpenSTA script of bench flow |
| model/ | the real-number model |
| benches/ | ngspice decks, Tcl command benches and the sequencer's Icarus testbenches |
| scripts/ | the measurement code (measure.tcl), the ngspice runner, the trim search, the model's table builder, the completion of the ring's extraction (ring_cells.tcl in Magic, then ring_pex.tcl with completion.tcl) and its device-by-device comparison with the schematic (ring_compare.tcl), the netlists of the sequencer and its clock path, and the plots |
| tests/ | tcltest cases of the measurement code on synthetic waveforms (cases/), and the planted faults (faults/) |
| signoff/ | the two signoff configurations, the locked limits and the open items |
| doc/ | the datasheet, the layout, the first measurement, the review findings, the crossings and mismatch runs and the design failure notes (doc/failures/) |
| doc/plots/ | datasheet plots, generated by scripts/plots.py, and the layout plot, generated by scripts/layout_png.py |
