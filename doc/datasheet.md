# tileclock datasheet

tileclock is a power-gated, voltage-controlled ring oscillator macro on SKY130 that gives a digital PWM its 256 MHz counter clock. It runs from one rail of 1.62 to 1.98 V over -40 to 125 C. The band pins choose one of four MIM capacitor settings, VC tunes within the band, EN wakes the ring from a held state, and READY rises with the first whole pulse at CLK.

All figures on this page are from the clean-clone CI run of this version (`bash .ci/run`: `signoff run signoff/tileclock.toml` and `signoff run signoff/tileclock_ring.toml`), unless a row names another run. The ring core is simulated from its drawn layout, Magic's extraction completed with the well junctions (`make pex`); the D2S, the CLK buffer and the sequencer are not drawn and come from their schematics and the Yosys netlist.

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

EN must be low while VDD ramps, and should rise no sooner than 15 us after VDD is good, once the wells have reached their bias (see Power-up and well bias).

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

With EN low the footer, the D2S tail and the clock gate are off, the D2S output is parked low, and the analog blocks draw at most 1.26 uA (ff_hot), most of it the well bias generator. In sleep the stage nodes float up to about VDD, since the diode loads carry no current, so a wake moves them down to the running common mode and pulls VC down through the varactors by 0.6 to 0.9 V; VC recovers through its 10 kOhm source with a time constant of about 14 ns at ss_cold (doc/failures/wake-vc-charge.md). The settling figures below include that recovery.

The kit latches of the sequencer power up in any state, and the gate-enable latch and its copy have no reset. With EN low and both latches at 1 after power-up, the ring runs for one cycle, passes at most one whole CLK pulse and stops by itself; bench macro powers the macro up from a discharged chip in that state at every corner, counts no runt, and then wakes it from EN.

## Power-up and well bias

The well bias generator (tileclock_bias, inside the ring core) holds VNW below VDD and VPW above VSS by transistors alone, with a MIM bypass of 24 by 24 um from each well to its own rail and of 12 by 12 um to the other. It draws its bias from the supply, so it runs in sleep as well and the wells stay biased between wakes. After a supply ramp the wells reach their bias at the generator's currents of tens to hundreds of nanoamperes:

| Corner | VDD - VNW settled (V) | VPW settled (V) | Largest over the record, VDD - VNW / VPW (V) | Both within 10 mV after VDD good (us) |
|---|---|---|---|---|
| tt | 0.466 | 0.116 | 0.467 / 0.471 | 14.7 |
| ss_cold | 0.618 | 0.582 | 0.618 / 0.582 | 10.8 |
| ss_hot | 0.231 | 0.022 | 0.397 / 0.417 | 6.3 |
| ff_cold | 0.559 | 0.298 | 0.559 / 0.528 | 5.3 |
| ff_hot | 0.235 | 0.015 | 0.478 / 0.517 | 1.1 |

These are from bench startup, whose second ring is held with EN low on a ramped supply; the ramp lasts 20 ns and VDD good is 0.9 VDD.

EN should therefore rise no sooner than 15 us after VDD is good (the worst corner of the table); an earlier wake runs, with no runt, but at the frequency of the partly biased wells. The start-up bench (startup) takes the ring from a supply ramp with the bias coming up at the same time, and the ring starts from device noise alone in at most 26.2 ns (ss_cold).

The bias at each corner, from bench wellbias (VDD - VNW and VPW in V, well currents in nA, positive where a junction is forward-biased), with the ring running in band 0 at VC 0.8 V:

| Corner | Held: VDD - VNW | Held: VPW | Running: VDD - VNW | Running: VPW | Running: n-well current | Running: p-well current | Wake: largest of either | Wake step, n-well / p-well (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.466 | 0.116 | 0.470 | 0.115 | 7.6 | 18.5 | 0.484 | 17 / 38 |
| ss_cold | 0.618 | 0.582 | 0.618 | 0.578 | 2.0 | 6.8 | 0.634 | 16 / 39 |
| ss_hot | 0.232 | 0.022 | 0.253 | 0.022 | 45.9 | 3.9 | 0.245 | 14 / 32 |
| ff_cold | 0.559 | 0.298 | 0.560 | 0.299 | -4.2 | 57.0 | 0.581 | 22 / 45 |
| ff_hot | 0.236 | 0.014 | 0.252 | 0.014 | 31.7 | 33.4 | 0.254 | 19 / 39 |

The largest forward bias of either well over the whole record of bench macro, supply ramp, power-up, sleep and three wakes included, is 0.482 V at tt, 0.633 V at ss_cold, 0.419 V at ss_hot, 0.579 V at ff_cold and 0.516 V at ff_hot; the limit of the plan is 0.65 V. Over the 20 mismatch samples at tt it lies between 0.443 and 0.507 V (bench duty). The p-well loop of the generator has a phase margin of 108.2 deg at tt and 99.7 deg at ff_cold (bench biasloop); at the other corners its gain stays under 0 dB.

## Characteristics

Each figure is the value at tt and the worst over the five corners (tt; ss_cold and ss_hot at 1.62 V, -40 and 125 C; ff_cold and ff_hot at 1.98 V, -40 and 125 C), with the bench that measures it.

| Parameter | Bench | Limit | tt | Worst (corner) |
|---|---|---|---|---|
| CLK frequency after READY, VC set for 256 MHz | macro | 253.44 to 258.56 MHz | 255.84 MHz | 255.69 MHz (ff_cold) |
| lowest frequency in the chosen band | trim | at most 218 MHz | 176.28 MHz (band 1) | 210.82 MHz (ff_hot, band 3) |
| highest frequency in the chosen band | trim | at least 294 MHz | 316.29 MHz (band 1) | 303.53 MHz (ss_cold, band 0) |
| margin of the chosen band at its nearer edge | coverage | at least 3% (goal) | 7.58% | 3.24% (ss_cold) |
| EN rise to period within 2%, worst of three wakes | macro | at most 40 ns | 27.96 ns | 30.03 ns (ss_hot) |
| EN rise to READY | macro | at most 150 ns | 67.20 ns | 84.64 ns (ss_cold) |
| runt pulses on CLK, power-up and wakes | macro | 0 | 0 | 0 |
| partial pulses on clk_gated, EN fall in 10 ps steps | en_fall | 0 | 0 | 0 |
| analog supply current, EN low | sleep | at most 2 uA | 0.573 uA | 1.261 uA (ff_hot) |
| CLK duty cycle into 0.5 pF at 218, 256 and 294 MHz | duty | 42 to 58% | 50.89% | 52.03% (ff_hot) |
| CLK duty cycle, 20 mismatch samples at tt | duty | 42 to 58% | | 47.66 to 52.58% |
| supply power at 256 MHz, CLK into 0.5 pF | macro | at most 4.5 mW | 2.51 mW | |
| phase noise at 1 MHz, estimated from .noise | noise | at most -100 dBc/Hz | -103.32 dBc/Hz | |
| start-up from a supply ramp, noise alone, band 3 at VC 1.4 V | startup | at most 100 ns | 8.77 ns | 26.19 ns (ss_cold) |
| largest forward well bias, whole macro record | macro | at most 0.65 V | 0.482 V | 0.633 V (ss_cold) |
| frequency change over 1.62 to 1.98 V, band 1 at VC 0.8 V | supply | at most 10% (stretch) | 50.6% | 53.5% (ss_cold) |

The chosen band is 1 at tt, 0 at ss_cold and ss_hot, and 3 at ff_cold and ff_hot. The sleep figure is averaged 300 to 400 ns after EN falls, while the held nodes still drift, so it is the pessimistic figure (review item F5); no run of the settled current was made for this version. Of the 1.261 uA at ff_hot, the ring core draws 1.178 uA, most of it the well bias generator (1.056 uA from VDD with the ring held in bench wellbias), the D2S 0.020 uA and the buffer 0.063 uA; the sequencer's kit cells draw 0.039 uA more and are not in the figure.

The phase-noise figure is an estimate, not a periodic noise analysis. The integrated differential output noise of one cell at its balanced point in band 0 with VC at 0.8 V (1.99 mV rms at tt) is divided by the crossing slope of the running ring (3.79 V/ns at 304.3 MHz), which gives 0.52 ps for each of the six transitions of a period, and L(df) = 10 log10(6 sigma^2 f0^3 / df^2).

Outside the five corners, at the crossings of the specification's ranges (doc/crossings.md), every row that the benches feed holds, and the n-well bias reaches 0.656 V running and 0.674 V at wake at ss, 1.98 V, -40 C, over the 0.65 V of the plan (listed in signoff/pending).

## Curves

![Frequency range of each band at each corner](plots/coverage.png)

![Tuning curve in the chosen band](plots/tuning.png)

![Wake from EN at typical](plots/wake.png)

The plots are made by `make plots` (scripts/plots.py) from the run folders of the signoff run named above.

## Design

The delay cell (tileclock_cell) has an NMOS main pair (4.9/0.25 um in two fingers) on a shared footer node, a PMOS auxiliary pair (1.0/0.15 um) driven from the stage two back, diode-connected (1.14 um in two fingers) and cross-coupled (0.8 um) PMOS loads and two pfet_01v8 varactors (7.44/4 um). The main pair's body is the p-well VPW over deep n-well, and the loads' and auxiliary pair's body is the n-well VNW. The varactors have their well on the stage node, their gate on VC, and source and drain on VSS, so no inversion layer can form and the C-V curve is monotonic at every corner (doc/first_measurement.md). The auxiliary pair is kept at 0.88 and the cross-coupled pair at 0.70 of the diode load, because a larger auxiliary pair or a weaker cross-coupled pair lets the ring fall into a common-mode oscillation at ss_cold.

Each band bank (tileclock_band) puts a unit (5.85 by 5.85 um, about 72 fF) and a double (8.27 by 8.27 um) cap_mim_m3_1 on each stage node, each to VSS through an nfet_01v8 switch. An off capacitor's bottom plate is tied to its own stage node by a 0.42/4 um pfet_01v8, so it swings with the node inside the rails and holds no charge that a wake must move.

The well bias generator (tileclock_bias) follows the cell's headroom, not a junction. A replica of a load over a main device, bodies on the wells, draws current only where their thresholds leave room under VDD, and a mirror of it pulls the p-well down against a pull-up of five l 20 um pfets in series, so the p-well rises where headroom is short (cold, slow) and falls to VSS where it is not. The n-well is pulled down from VDD by an nfet sink that mirrors a second chain of five l 20 um pfets. A 0.6/2 um nfet diode clamps the p-well and a 0.42/0.15 um load-type pfet diode the n-well.

The D2S (tileclock_d2s) is an nfet_01v8 pair with a PMOS mirror load and a self-biased tail, followed by an inverter and a NOR with the inverted enable, which parks clk_int low. The CLK buffer (tileclock_buf) is four inverters into 0.5 pF. Every PMOS that is off in sleep has a channel length of 0.18 um, because at ff_hot a pfet_01v8 leaks about 150 nA/um at 0.15 um and under 2 nA/um at 0.18 um.

The sequencer (rtl/tileclock_seq.sv) is synthesised by Yosys to sky130_fd_sc_hd. It holds a two-stage synchroniser, a 4-bit counter, the gate-enable and READY registers, a dlxtp latch that passes the gate enable to the dlclkp clock gate only while clk_int is high, and a dlxtn copy of the clock gate's latch, which holds ring_en high while a committed pulse is still to come.

The ring core is drawn (doc/layout.md): 120.1 by 101.7 um, with interdigitated main and load pairs between dummies, auxiliary wires of equal length, the main pairs' p-well over deep n-well and the well bypass capacitors in the bottom row.

## Limits of this version

The real-number model, the sequencer's own testbench and reset test, and its OpenROAD flow are not built yet, so the D2S, the buffer and the sequencer are not drawn. The frequency moves by about 50% over the supply range (a stretch row), the phase-noise estimate misses its stretch row by 1.7 dB, and the n-well bias passes 0.65 V at one crossing outside the five corners. signoff/pending lists every open item.
