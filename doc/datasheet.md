# tileclock datasheet

tileclock is a power-gated, voltage-controlled ring oscillator macro on SKY130 that gives a digital PWM its 256 MHz counter clock. It runs from one rail of 1.62 to 1.98 V over -40 to 125 C. The band pins choose one of four MIM capacitor settings, VC tunes within the band, EN wakes the ring from a held state, and READY rises with the first whole pulse at CLK.

All figures on this page are schematic figures, with estimated wire loads and junction areas, from `signoff run signoff/tileclock.toml` (the clean-clone CI run of this version, whose log gives 49 CPU minutes for the whole configuration). No part of the macro is drawn yet.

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

With EN low the footer, the D2S tail and the clock gate are off, the D2S output is parked low, and the supply current of the analog blocks is below a microamp. In sleep the stage nodes float up to about VDD, since the diode loads carry no current, so a wake moves them down to the running common mode and pulls VC down through the varactors for about 15 ns.

The kit latches of the sequencer power up in any state. With EN low the macro reaches its held state within a few nanoseconds of the supply, and can give one CLK pulse while it does.

## Characteristics

Each figure is the value at tt and the worst over the five corners (tt; ss_cold and ss_hot at 1.62 V, -40 and 125 C; ff_cold and ff_hot at 1.98 V, -40 and 125 C), with the bench that measures it.

| Parameter | Bench | Limit | tt | Worst (corner) |
|---|---|---|---|---|
| CLK frequency after READY, VC set for 256 MHz | macro | 253.44 to 258.56 MHz | 256.25 MHz | 184.28 MHz (ss_cold) |
| lowest frequency in the chosen band | trim | at most 218 MHz | 161.52 MHz (band 0) | 216.15 MHz (ff_hot, band 3) |
| highest frequency in the chosen band | trim | at least 294 MHz | 420.96 MHz (band 0) | 184.36 MHz (ss_cold, band 0) |
| EN rise to period within 2% | macro | at most 40 ns | 23.44 ns | 40.60 ns (ss_cold, VC 1.4 V) |
| EN rise to READY | macro | at most 150 ns | 67.29 ns | 102.75 ns (ss_cold) |
| runt pulses on CLK | macro | 0 | 0 | 0 |
| analog supply current, EN low | sleep | at most 2 uA | 0.110 uA | 0.215 uA (ff_hot) |
| CLK duty cycle into 0.5 pF at 218, 256 and 294 MHz | duty | 42 to 58% | 49.42% | 46.54% (ss_cold) |
| CLK duty cycle, 20 mismatch samples at tt | duty | 42 to 58% | | 48.05 to 51.72% |
| supply power at 256 MHz, CLK into 0.5 pF | macro | at most 4.5 mW | 1.91 mW | |
| phase noise at 1 MHz, estimated from .noise | noise | at most -100 dBc/Hz | -105.39 dBc/Hz | |
| start-up from a supply ramp, noise alone, band 3 at VC 1.4 V | startup | at most 100 ns | 31.09 ns | 212.75 ns (ss_cold) |
| frequency change over 1.62 to 1.98 V, band 1 at VC 0.8 V | supply | at most 10% (stretch) | 65.4% | 76.4% (ss_cold) |

At ss_cold no band reaches 218 to 294 MHz, so the frequency, duty and settling figures there are taken at VC 0.2 V (the fastest setting) or at the end of VC named in the table. The sleep figure excludes the sequencer, whose kit cells draw 0.04 uA at ff_hot in the same run. The chosen band is 0 at tt, ss_cold and ss_hot, 2 at ff_cold and 3 at ff_hot.

The phase-noise figure is an estimate, not a periodic noise analysis. The integrated differential output noise of one cell at its balanced point with VC at 0.8 V (1.61 mV rms from 10 kHz to 100 GHz at tt) is divided by the crossing slope of the running ring (3.12 V/ns at 262.6 MHz), which gives 0.52 ps for each of the six transitions of a period, and L(df) = 10 log10(6 sigma^2 f0^3 / df^2).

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
