# tileclock datasheet

tileclock is a power-gated, voltage-controlled ring oscillator macro on SKY130 that gives a digital PWM its 256 MHz counter clock. It runs from one rail of 1.62 to 1.98 V over -40 to 125 C. The band pins choose one of four MIM capacitor settings, VC tunes within the band, EN wakes the ring from a held state, and READY rises with the first whole pulse at CLK.

All figures on this page are from the clean-clone CI run of this version (`bash .ci/run`: `signoff run signoff/tileclock.toml` and `signoff run signoff/tileclock_ring.toml`), unless a row names another run. The source of each figure is given with it. "Extracted" means that the ring core is simulated from its drawn layout, Magic's extraction completed with the well junctions (`make pex`), with the D2S and the CLK buffer from their schematics and the sequencer from its routed netlist (kit cells with the routed wire loads of `make flow`). signoff itself labels these rows "schematic", since the D2S and the buffer are not drawn. "Model" means the real-number model (model/tileclock_model.sv) with tables built from the extracted ring at the same corner, and "Liberty" the kit's timing views read by OpenSTA on the routed sequencer.

## Ports

| Port | Direction | Range | Description |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | the one rail of every block |
| VSS | ground | | |
| VC | analog input | 0.2 to 1.4 V | tuning voltage, from a 10 kOhm source; frequency falls as VC rises |
| BAND1, BAND0 | static input | VSS or VDD | band code, BAND1 is the MSB, 0 is the fastest band and 3 the slowest |
| EN | asynchronous input | VSS or VDD | high runs the ring, low resets the sequencer and holds the ring |
| CLK | output | 0.5 pF | the gated clock |
| READY | output | 50 fF | high while CLK runs, cleared at once when EN falls, before the last pulse |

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

With EN low the footer, the D2S tail and the clock gate are off, the D2S output is parked low, and the analog blocks draw at most 1.27 uA (ff_hot), most of it the well bias generator. In sleep the stage nodes float up to about VDD, since the diode loads carry no current, so a wake moves them down to the running common mode and pulls VC down through the varactors by 0.6 to 0.9 V; VC recovers through its 10 kOhm source with a time constant of about 14 ns at ss_cold (doc/failures/wake-vc-charge.md). The settling figures below include that recovery.

The kit latches of the sequencer power up in any state, and the gate-enable latch and its copy have no reset. With EN low and both latches at 1 after power-up, the ring runs for one cycle, passes at most one whole CLK pulse and stops by itself; bench macro powers the macro up from a discharged chip in that state at every corner, counts no runt, and then wakes it from EN. Every output of the macro is known (no X or Z in the RTL) once EN has been low for 40 ns after power-up, whatever the power-up state of the three latches (bench seq, reset test, on the tt table). On the ss_cold table in band 3 at VC 1.4 V and 1.62 V, the slowest ring, the same test had every output known 6.1 ns after EN low (a run of benches/seq_reset.sv outside CI). A READY that was never raised stays low through that pulse.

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

The largest forward bias of either well over the whole record of bench macro, supply ramp, power-up, sleep and three wakes included, is 0.482 V at tt, 0.633 V at ss_cold, 0.418 V at ss_hot, 0.579 V at ff_cold and 0.512 V at ff_hot; the limit of the plan is 0.65 V. Over the 20 mismatch samples at tt it lies between 0.443 and 0.507 V (bench duty). The p-well loop of the generator has a phase margin of 108.2 deg at tt and 99.7 deg at ff_cold (bench biasloop); at the other corners its gain stays under 0 dB.

## Characteristics

Each figure is from its bench at the five corners (tt at 1.8 V and 27 C; ss_cold and ss_hot at 1.62 V, -40 and 125 C; ff_cold and ff_hot at 1.98 V, -40 and 125 C). All are extracted except where the Source column says otherwise.

| Parameter | Bench | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| chosen band | trim | | 1 | 0 | 0 | 3 | 3 |
| lowest frequency in the chosen band (MHz) | trim | at most 218 | 176.28 | 150.78 | 145.23 | 200.00 | 210.82 |
| highest frequency in the chosen band (MHz) | trim | at least 294 | 316.29 | 303.53 | 304.33 | 305.91 | 310.33 |
| margin of the chosen band at its nearer edge (%) | coverage | at least 3 (goal) | 7.58 | 3.24 | 3.52 | 4.05 | 3.29 |
| CLK frequency after READY, VC set for 256 MHz (MHz) | macro | 253.44 to 258.56 | 255.81 | 255.80 | 256.17 | 255.68 | 256.19 |
| EN rise to period within 2%, worst of three wakes (ns) | macro | at most 40 | 27.96 | 26.36 | 30.03 | 23.30 | 26.40 |
| EN rise to READY (ns) | macro | at most 150 | 67.30 | 84.11 | 70.80 | 69.84 | 66.33 |
| runt pulses on CLK, power-up and wakes | macro | 0 | 0 | 0 | 0 | 0 | 0 |
| partial pulses on clk_gated, EN fall in 10 ps steps | en_fall | 0 | 0 | 0 | 0 | 0 | 0 |
| analog supply current with EN low, 300 to 400 ns (uA) | sleep | at most 2 | 0.591 | 0.337 | 0.412 | 0.919 | 1.269 |
| the same, settled at 20 us (uA), `make sleep_settled` | sleep_settled | | 0.429 | 0.206 | 0.264 | 0.800 | 1.151 |
| CLK duty cycle into 0.5 pF, worst of 218, 256 and 294 MHz (%) | duty | 42 to 58 | 51.67 | 52.38 | 50.39 | 52.48 | 52.99 |
| clk to clk_gated rise less fall delay (ps) | duty | | -21 | -62 | +5 | -30 | -19 |
| start-up from a supply ramp, noise alone (ns) | startup | at most 100 | 8.77 | 26.19 | 13.83 | 8.92 | 5.39 |
| largest forward well bias, whole macro record (V) | macro | at most 0.65 | 0.482 | 0.633 | 0.418 | 0.579 | 0.512 |
| model against transistors, five VC points (%), model | model | at most 3 | 0.70 | 0.74 | 0.93 | 0.44 | 0.45 |
| frequency change over 1.62 to 1.98 V, band 1 at VC 0.8 V (%) | supply | at most 10 (stretch) | 50.6 | 53.5 | 51.2 | 49.6 | 45.7 |

At typical alone:

| Parameter | Bench | Limit | Value | Source |
|---|---|---|---|---|
| supply power at 256 MHz, CLK into 0.5 pF | macro | at most 4.5 mW | 2.62 mW | extracted |
| phase noise at 1 MHz | noise | at most -100 dBc/Hz | -103.32 dBc/Hz | schematic cell, estimate from .noise |
| CLK duty cycle, 20 mismatch samples | duty | 42 to 58% | 47.89 to 53.28% | extracted |
| largest forward well bias, 20 mismatch samples | duty | at most 0.65 V | 0.443 to 0.507 V | extracted |
| sequencer testbench failures, RTL and gate netlist | seq | 0 | 0 of 3870 checks | model |
| X or Z outputs 40 ns after EN low, 18 reset cases | seq | 0 | 0 | model |
| setup slack, ss_n40C_1v60 and ss_100C_1v60 | flow | at least 0 ns | 0.192 ns | Liberty, routed |
| hold slack, ff_n40C_1v95 and ff_100C_1v95 | flow | at least 0 ns | 0.211 ns | Liberty, routed |
| router DRC and antenna violations | flow | 0 | 0 | routed |
| sequencer leakage | flow | reported | 566.7 nW | ff_100C_1v95 Liberty |

The sleep row of the specification is the 300 to 400 ns window, while the held nodes still drift, so it is the pessimistic figure; `make sleep_settled` runs the same circuit to 20 us (review item F5). Of the 1.269 uA at ff_hot, the ring core draws 1.186 uA, most of it the well bias generator (1.056 uA from VDD with the ring held in bench wellbias), the D2S 0.019 uA and the buffer 0.063 uA. The routed sequencer, on its own supply in the same bench, draws 0.078 uA more and is not in the figure; its Liberty leakage at ff_100C_1v95 is 566.7 nW (bench flow), a state average that is pessimistic against the transistor figure.

The phase-noise figure is an estimate, not a periodic noise analysis. The integrated differential output noise of one cell at its balanced point in band 0 with VC at 0.8 V (1.99 mV rms at tt) is divided by the crossing slope of the running ring (3.79 V/ns at 304.3 MHz), which gives 0.52 ps for each of the six transitions of a period, and L(df) = 10 log10(6 sigma^2 f0^3 / df^2).

Outside the five corners, at the crossings of the specification's ranges (doc/crossings.md), every row that the benches feed holds, and the n-well bias reaches 0.656 V running and 0.674 V at wake at ss, 1.98 V, -40 C, over the 0.65 V of the plan (listed in signoff/pending).

## Sequencer

The sequencer (rtl/tileclock_seq.sv) goes through the stock OpenROAD flow on sky130_fd_sc_hd (`make flow`, flow/run.sh) in a 50 by 50 um die at 320 MHz, above the highest frequency of any chosen band (316.3 MHz at tt). The flow times four Liberty corners, ss_n40C_1v60, ss_100C_1v60, ff_n40C_1v95 and ff_100C_1v95, with a derate of 0.95 early and 1.05 late on every cell and net delay. The routed block holds 33 cells, 9 of them the clock tree (clkbuf_4). EN and ring_en are false paths: EN rises while the ring is held, its release is caught by the two-stage synchroniser, and its fall is the subject of bench en_fall.

| Figure | Value | Worst path |
|---|---|---|
| setup slack | 0.192 ns | the READY register to the READY port, ss_n40C_1v60 |
| hold slack | 0.211 ns | sync_first to sync_second, ff_n40C_1v95 |
| router DRC and antenna violations | 0 | |
| leakage, ff_100C_1v95 Liberty | 566.7 nW | |

These are from bench flow, which reads the routed database with the flow's SPEF once per Liberty in OpenROAD. A latch that borrows time shows 0 slack in OpenSTA, so the bench takes the borrow still available at a latch as its slack; the worst slacks above are at registers.

The Liberty leakage is a state average at 100 C. In transistor simulation of the routed netlist with EN low, the sequencer draws 0.078 uA at ff_hot (1.98 V, 125 C) once the held nodes have settled (`make sleep_settled`), beside the 1.151 uA of the analog blocks in the same run.

Every transistor bench that holds the whole macro (macro, sleep, en_fall) uses the routed netlist, and bench duty uses its clk to clk_gated path alone (scripts/clock_path.tcl): the clock-tree buffers and the clock gate with their routed wire loads, and the other clock pins as their Liberty input capacitance. A version of bench duty that held the whole routed sequencer and measured after READY gave the same duty cycle to 0.01 points at tt and ff_hot (`signoff sim signoff/tileclock.toml duty --corner tt,ff_hot --samples 0`, 51.67 and 52.99%). The rise delay of the path less its fall delay is between -62 ps (ss_cold) and +5 ps (ss_hot) over the five corners and between -27 and -4 ps over the 20 mismatch samples, inside the 70 ps share of the inverters and clock gate in the 230 ps duty budget.

Bench seq checks the sequencer in Icarus around the model, on the RTL and again on the Yosys gate netlist with the kit's cell models. Its testbench counts READY at exactly 19 clk_int edges after EN rises in every wake, no CLK pulse before READY, every CLK pulse equal to its clk_int high phase within 5 ps, EN falling in high and low phases and during the last pulse, EN rising again before the ring stops, and nine repeated wakes at three VC values. The reset test starts every register from X and each of the three latches without reset from each of its power-up states, and counts X and Z on CLK, READY, ring_en and clk_gated from 40 ns after EN low. Both give 0 in the CI run (3870 checks, 18 reset cases).

## Real-number model

model/tileclock_model.sv has the macro's ports, with VDD and VC as real inputs. It reads one table file for one corner and gives

    f = f_table(band, VC) x (1 + s_band x (VDD - VDD_table))

where f_table is interpolated linearly in the period between the table's VC points and VC is held to 0.2 to 1.4 V. The ring runs while the sequencer's ring_en is high. The first clk_int edge after ring_en rises comes after the measured wake time, the first period is off by the measured first-period error, and from the second edge on the period error decays exponentially with the time constant that makes the edges land where the transistors' do. The model runs the sequencer's RTL with the kit's latch and clock-gate models, so READY and CLK follow the event table exactly. CLK is clk_gated with no buffer delay.

A table is built at each corner by bench model from transistor runs of the extracted ring with its D2S: the four bands at VC 0.2, 0.4 to 1.4 V at the corner's supply, and the chosen band at VDD +-0.09 V for the supply slope, which is given to every band. `make model-tables` writes the five tables to build/model/tileclock_CORNER.tbl. The model is compiled in Icarus with the kit's functional cell models:

    iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -o pwm_tb.vvp pwm_tb.sv \
        model/tileclock_model.sv rtl/tileclock_seq.sv \
        $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v \
        $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v
    vvp -n pwm_tb.vvp

with an instance such as `tileclock_model #(.TABLE("build/model/tileclock_tt.tbl")) clock (.vdd(vdd), .vc(vc), .band1(band1), .band0(band0), .en(en), .clk(clk), .ready(ready));`.

| Item | Meaning |
|---|---|
| TABLE | path of one corner's table file |
| vdd, vc | real inputs in V |
| band1, band0, en | as the macro's pins |
| FUNCTIONAL | selects the kit's functional cell models, without power pins or timing checks |
| UNIT_DELAY (empty) | zero delay in the kit's cell models |

The model stops with $fatal on a missing or unreadable table, a band with missing points, an unknown band pin while the ring runs, or a VDD at which the table gives no oscillation.

Bench model runs the model at five VC points off the table grid (0.3, 0.5, 0.7, 0.9 and 1.3 V) in the chosen band and the transistors at the same points:

| Corner | Chosen band | Largest frequency error | Longest EN to READY of the five points |
|---|---|---|---|
| tt | 1 | 0.70% | 93.6 ns |
| ss_cold | 0 | 0.74% | 113.3 ns |
| ss_hot | 0 | 0.93% | 115.2 ns |
| ff_cold | 3 | 0.44% | 86.5 ns |
| ff_hot | 3 | 0.45% | 77.5 ns |

The longest READY comes at VC 1.3 V, the slowest of the five points. At the 256 MHz point (VC 0.69 V) on the tt table the model gave READY 67.15 ns after EN in a run outside CI, against 67.30 ns in bench macro.

## Curves

![Tuning curves of the four bands at the five corners](plots/bands.png)

![Frequency range of each band at each corner](plots/coverage.png)

![Tuning curve in the chosen band](plots/tuning.png)

![Duty cycle against frequency](plots/duty.png)

![Wake from EN at typical](plots/wake.png)

![Ring core layout](plots/ring_layout.png)

The tuning curves are the model tables of bench model, the ranges are from bench trim, the chosen band's curve from bench macro, the duty cycle from bench duty and the wake from bench macro, all on the extracted ring. The layout plot is drawn from the GDS by scripts/layout_png.py (`make layout_png`). The other plots are made by `make plots` (scripts/plots.py) from the run folder of the signoff run named above.

## Design

The delay cell (tileclock_cell) has an NMOS main pair (4.9/0.25 um in two fingers) on a shared footer node, a PMOS auxiliary pair (1.0/0.15 um) driven from the stage two back, diode-connected (1.14 um in two fingers) and cross-coupled (0.8 um) PMOS loads and two pfet_01v8 varactors (7.44/4 um). The main pair's body is the p-well VPW over deep n-well, and the loads' and auxiliary pair's body is the n-well VNW. The varactors have their well on the stage node, their gate on VC, and source and drain on VSS, so no inversion layer can form and the C-V curve is monotonic at every corner (doc/first_measurement.md). The auxiliary pair is kept at 0.88 and the cross-coupled pair at 0.70 of the diode load, because a larger auxiliary pair or a weaker cross-coupled pair lets the ring fall into a common-mode oscillation at ss_cold.

Each band bank (tileclock_band) puts a unit (5.85 by 5.85 um, about 72 fF) and a double (8.27 by 8.27 um) cap_mim_m3_1 on each stage node, each to VSS through an nfet_01v8 switch. An off capacitor's bottom plate is tied to its own stage node by a 0.42/4 um pfet_01v8, so it swings with the node inside the rails and holds no charge that a wake must move.

The well bias generator (tileclock_bias) follows the cell's headroom, not a junction. A replica of a load over a main device, bodies on the wells, draws current only where their thresholds leave room under VDD, and a mirror of it pulls the p-well down against a pull-up of five l 20 um pfets in series, so the p-well rises where headroom is short (cold, slow) and falls to VSS where it is not. The n-well is pulled down from VDD by an nfet sink that mirrors a second chain of five l 20 um pfets. A 0.6/2 um nfet diode clamps the p-well and a 0.42/0.15 um load-type pfet diode the n-well.

The D2S (tileclock_d2s) is an nfet_01v8 pair with a PMOS mirror load and a self-biased tail, followed by an inverter and a NOR with the inverted enable, which parks clk_int low. The CLK buffer (tileclock_buf) is four inverters into 0.5 pF. Every PMOS that is off in sleep has a channel length of 0.18 um, because at ff_hot a pfet_01v8 leaks about 150 nA/um at 0.15 um and under 2 nA/um at 0.18 um.

The sequencer (rtl/tileclock_seq.sv) holds a two-stage synchroniser, a 4-bit counter, the gate-enable and READY registers, a dlxtp latch that passes the gate enable to the dlclkp clock gate only while clk_int is high, and a dlxtn copy of the clock gate's latch, which holds ring_en high while a committed pulse is still to come. The three kit cells are instantiated by name and keep their cells through the flow.

The ring core is drawn (doc/layout.md): 125.3 by 97.0 um, with interdigitated main and load pairs between dummies, auxiliary wires of equal length, the main pairs' p-well over deep n-well and the well drive on the right and along the bottom. The loads' n-well VNW, which holds the drive's n-well clamp as well, lies inside a p-tap ring to VSS and an n-well ring to VDD, and each of the two deep n-wells inside the kit's n-well ring, tied to VDD on every side. Power switches and their drivers, ESD structures and any other junction that can be forward-biased into the substrate must be placed at least 50 um from the block's outline (doc/layout.md, Guard rings).

## Limits of this version

The D2S, the CLK buffer and the sequencer's placement next to the ring are not drawn, so the macro has no layout of its own yet. The frequency moves by about 50% over the supply range (a stretch row), the phase-noise estimate misses its stretch row by 1.7 dB, and the n-well bias passes 0.65 V at one crossing outside the five corners, which three attempts on the bias generator did not mend without costing the ss_cold band margin (doc/failures/crossing-nwell-bias.md). signoff/pending lists every open item.
