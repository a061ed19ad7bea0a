# tileclock datasheet

tileclock is a power-gated, voltage-controlled ring oscillator macro on SKY130 that gives a digital PWM its 256 MHz counter clock. It runs from one rail of 1.62 to 1.98 V over -40 to 125 C. The band pins choose one of four MIM capacitor settings, VC tunes within the band, EN wakes the ring from a held state, and READY rises with the first whole pulse at CLK.

All figures on this page are schematic figures, with estimated wire loads and junction areas, from `signoff run signoff/tileclock.toml` (run RUN_DATE). No part of the macro is drawn yet.

## Ports

| Port | Direction | Range | Description |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | the one rail of every block |
| VSS | ground | | |
| VC | analog input | 0.2 to 1.4 V | tuning voltage, from a 10 kOhm source; frequency falls as VC rises |
| BAND1, BAND0 | static input | VSS or VDD | band code, BAND1 is the MSB, 0 is the fastest band and 3 the slowest |
| EN | asynchronous input | VSS or VDD | high runs the ring, low resets the sequencer and holds the ring |
| CLK | output | 0.5 pF | the gated clock |
| READY | output | 50 fF | high while CLK runs |

EN must be low while VDD ramps.

## Operation

The band is chosen once per part, as the code whose tuning range holds 218 to 294 MHz with the most margin at its nearer edge. The PLL or the bench then sets VC for 256 MHz. The capacitance of the varactors rises with VC, so a phase detector that drives VC must raise it to slow the ring.

When EN rises, ring_en rises with it, the footer of the ring turns on and a MIM capacitor driven by ring_en kicks one output of stage 1, so every wake starts from the same imbalance. The sequencer counts 2 + 16 clk_int edges, opens the kit clock gate, and raises READY one edge later, together with the first CLK pulse. CLK pulses are always whole.

| Event | Action |
|---|---|
| EN rises | the registers leave reset, ring_en rises and the ring starts |
| 2 clk_int rising edges | the synchroniser starts the counter |
| 16 more edges | the gate enable is set; it reaches the clock gate while clk_int is high, and the gate passes the next high phase whole |
| 1 more edge | READY rises, with the first CLK pulse |
| EN falls in a high phase | the gate enable and READY clear; the pulse in flight finishes whole, and ring_en falls after clk_int |
| EN falls in a low phase | READY clears at once; one more whole pulse passes, then ring_en falls and the ring stops with clk_int low |
| EN rises again before the ring stops | the count starts from zero |

With EN low the footer, the D2S tail and the clock gate are off, the D2S output is parked low, and the supply current of the analog blocks is below a microamp.

## Characteristics

CHAR_TABLE

## Curves

![Frequency range of each band at each corner](plots/coverage.png)

![Tuning curve in the chosen band](plots/tuning.png)

![Wake from EN at typical](plots/wake.png)

The plots are made by `make plots` (scripts/plots.py) from the run folders of the signoff run named above.

## Design

The delay cell (tileclock_cell) has an NMOS main pair (2.25/0.25 um) on a shared footer node, a PMOS auxiliary pair (0.57/0.15 um) driven from the stage two back, diode-connected (1.31 um) and cross-coupled (0.77 um) PMOS loads and two pfet_01v8 varactors (6.2/4 um). The varactors have their well on the stage node, their gate on VC, and source and drain on VSS, so no inversion layer can form and the C-V curve is monotonic at every corner (doc/first_measurement.md). The auxiliary share of the load current is kept near 0.2, and the cross-coupled pair near 0.6 of the diode load, because a larger auxiliary pair or a weaker cross-coupled pair lets the ring fall into a common-mode oscillation at ss_cold.

Each band bank (tileclock_band) puts a 48 fF unit and a 96 fF double cap_mim_m3_1 on each stage node, each to VSS through an nfet_01v8 switch. An off capacitor's bottom plate is tied to its own stage node by a 0.42/4 um pfet_01v8, so it swings with the node inside the rails and holds no charge that a wake must move.

The D2S (tileclock_d2s) is an nfet_01v8 pair with a PMOS mirror load and a self-biased tail, followed by an inverter and a NOR with the inverted enable, which parks clk_int low. The CLK buffer (tileclock_buf) is four inverters into 0.5 pF. Every PMOS that is off in sleep has a channel length of 0.18 um, because at ff_hot a pfet_01v8 leaks about 150 nA/um at 0.15 um and under 2 nA/um at 0.18 um.

The sequencer (rtl/tileclock_seq.sv) is synthesised by Yosys to sky130_fd_sc_hd. It holds a two-stage synchroniser, a 4-bit counter, the gate-enable and READY registers, a dlxtp latch that passes the gate enable to the dlclkp clock gate only while clk_int is high, and a dlxtn copy of the clock gate's latch, which holds ring_en high while a committed pulse is still to come.

## Limits of this version

The ring misses the 218 to 294 MHz window at ss_cold, where the cell stack runs in weak inversion at 1.62 V and -40 C, and the ring reaches only about 184 MHz. Start-up from device noise alone also takes longer than 100 ns there. The real-number model, the sequencer's own testbench and its OpenROAD flow are not built yet. signoff/pending lists every open item.
