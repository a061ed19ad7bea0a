# tileclock datasheet

tileclock is a power-gated, voltage-controlled ring oscillator macro on SKY130 that gives a digital PWM its 256 MHz counter clock. It runs from one rail of 1.62 to 1.98 V over -40 to 125 C. The band pins choose one of four MIM capacitor settings, VC tunes within the band, EN wakes the ring from a held state, and READY rises with the first whole pulse at CLK.

All figures on this page are from the clean-clone CI run of this version (`bash .ci/run`: `signoff run signoff/tileclock.toml` and `signoff run signoff/tileclock_ring.toml`), unless a row names another run. The source of each figure is given with it. "Extracted" means that the ring core is simulated from its drawn layout, Magic's extraction completed with the well junctions (`make pex`), with the D2S and the CLK buffer from their schematics and the sequencer from its routed netlist (kit cells with the routed wire loads of `make flow`). The completion gives each device its own drawn source and drain junctions, adds the well junctions at the drawn areas and edges, and takes out the MIM plate term that the kit's model already holds (doc/layout.md, Extraction and its completion). signoff itself labels these rows "schematic", since the D2S and the buffer are not drawn. "Model" means the real-number model (model/tileclock_model.sv) with tables built from the extracted ring at the same corner, and "Liberty" the kit's timing views read by OpenSTA on the routed sequencer.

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

EN must be low while VDD ramps. A wake before the well drive's p-well level is set runs at the frequency of the partly set p-well (see Power-up and well drive).

## Operation

The band is chosen at the operating corner, as the code whose tuning range holds 218 to 294 MHz with the most margin at its nearer edge. With the band chosen there the window is covered at the five corners and at the crossings of the supply and temperature ranges. A band chosen at one temperature does not always cover the whole window at another: at the fast process and 1.98 V, band 3 does not reach 294 MHz near 0 to 27 C, and near 27 C no band covers all of it, although 256 MHz stays inside band 3. The PLL or the bench then sets VC for 256 MHz. The capacitance of the varactors rises with VC, so a phase detector that drives VC must raise it to slow the ring.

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

With EN low the footer, the D2S tail and the clock gate are off, the D2S output is parked low, and the analog blocks draw at most 0.971 uA (ff_hot), most of it the well drive's p-well set loop; both wells sit on their rails. In sleep the stage nodes float up to about VDD, since the diode loads carry no current, so a wake moves them down to the running common mode and pulls VC down through the varactors by 0.6 to 0.9 V; VC recovers through its 10 kOhm source with a time constant of about 14 ns at ss_cold (doc/failures/wake-vc-charge.md). The settling figures below include that recovery.

The kit latches of the sequencer power up in any state, and the gate-enable latch and its copy have no reset. With EN low and both latches at 1 after power-up, the ring runs for one cycle, passes at most one whole CLK pulse and stops by itself; bench macro powers the macro up from a discharged chip in that state at every corner, counts no runt, and then wakes it from EN. With the gate-enable latch (gate_hold) at 1 and the clock gate's latch and the copy (gate_mirror) at 0, the one pulse is shorter than a steady high phase (a runt). Every output of the macro is known (no X or Z in the RTL) once EN has been low for 40 ns after power-up, whatever the power-up state of the three latches (bench seq, reset test, on the tt table). On the ss_cold table in band 3 at VC 1.4 V and 1.62 V, the slowest ring, the same test had every output known 6.1 ns after EN low (a run of benches/seq_reset.sv outside CI). A READY that was never raised stays low through that pulse.

## Power-up and well drive

The well drive (tileclock_bias, inside the ring core) holds the loads' n-well VNW below VDD and the main pairs' p-well VPW above VSS while the ring runs, from a low impedance, and puts both wells on their rails in sleep. The figures of this part are on the drawn and extracted ring, from the benches of signoff/tileclock.toml in the CI run, except the set well's settling after VDD good, which is the drive's alone from its schematic; the ring runs in band 0 at VC 0.8 V in benches wellbias and inject.

The n-well is held by a wide diode-connected pfet of the loads' type with its body on the well (xclampn, 600 um at L 0.15 um), carrying the current of an nfet sink whose gate is RING_EN (xsinkn). Its bias is the diode's voltage at that current density, so it follows the loads' threshold over the corners, and its standing current answers an injected pulse at once, with no loop to settle.

The p-well level comes from a replica loop that runs at tens to hundreds of nanoamperes, in sleep as well. A replica of a load over a main device, bodies on the wells, draws current only where their thresholds leave room under VDD; the loop integrates on the level node (xholdlevel) and senses the set well, a follower of the level (xshift) that is also the body of the replica, so the p-well rises where headroom is short (cold, slow) and falls to VSS where it is not. A flipped voltage follower (xfollower, 162 fingers, 164 times the set follower's width) copies the level onto the drive node pwd, and a current mirror of gain 10 (xloop, xshunt) lets the shunt sink up to 180 uA at ss_cold. The drive node carries a 32 by 32 um MIM capacitor, which sets the follower's dominant pole, and the ring's p-well a 12 by 12 um one to VSS, which holds it through a fast supply ramp (doc/failures/drive-pwell-supply-ramp.md). A level clamp holds the set well near 0.57 V at ss_cold.

In sleep the forward bias is removed: xrestn ties VNW to VDD and xrestp ties VPW to VSS, and the sink, the follower and its feed are off. Holding the bias instead would need the drive's standing current, 62 to 178 uA over the corners, against the 2 uA sleep row, and a weaker hold would leave forward-biased junctions unguarded in sleep. Only the p-well set loop stays on, so the level is already set at wake. The drive node keeps the set well's value through sleep (xpreset) while the ring's p-well sits on VSS; when RING_EN rises, xjoin joins the two, which moves the drive node by about a tenth, and the follower and xrestore restore it. The n-well sink pulls the n-well down from VDD until the clamp takes its current. Both wells are within 10 mV of their running values 31.2 ns after ring_en at ss_cold (25.7 to 39.0 ns over the 20 mismatch samples there) and 5.2 to 11.8 ns after it at the other corners, inside the 40 ns of the settle row, which bench macro judges from EN on the whole ring (at most 28.45 ns).

After power-up the set loop charges the level node at its own nanoamperes. In bench startup, which runs the drive alone from its schematic (ip/tileclock_bias.spice) with its wells unloaded, the set well settles within 10 mV 42.2 us after VDD good at tt, 35.3 us at ss_cold, 15.3 us at ff_cold and under 2 us at the hot corners. On the drawn ring the set well settles later, and at tt it is still more than 10 mV from its settled value 45 us after VDD good. The wells themselves stay on their rails until the first wake. A wake before the set well has settled runs, with no runt, at the frequency of the partly set p-well: bench macro wakes the macro 43 to 49 ns after the start of its supply ramp, and with VC set for 256 MHz the ring ran at 249.19 MHz at tt, 217.72 MHz at ss_cold and 238.36 MHz at ff_cold.

| Figure | Bench | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| VDD - VNW, running (V) | wellbias | | 0.453 | 0.603 | 0.276 | 0.553 | 0.213 |
| VPW, running (V) | wellbias | | 0.114 | 0.568 | 0.000 | 0.309 | 0.000 |
| n-well shift for 20 uA out of the well (mV) | inject | at most 30 | 11.7 | 9.8 | 25.4 | 5.2 | 15.8 |
| p-well shift for 20 uA into the well (mV) | inject | at most 30 | 6.8 | 7.2 | 11.7 | 3.5 | 6.5 |
| largest bias after 1 pC into either well (V) | inject | at most 0.65 | 0.494 | 0.636 | 0.353 | 0.573 | 0.268 |
| largest bias during 10 pC (V) | inject | reported | 0.893 | 0.984 | 0.774 | 0.964 | 0.752 |
| change 1 us after 10 pC (mV) | inject | at most 10 | 2.55 | 1.47 | 0.08 | 3.02 | 0.04 |
| ring stopped after 10 pC | inject | 0 | 0 | 0 | 0 | 0 | 0 |
| largest bias in sleep with 20 uA into either well (V) | inject | at most 0.1 | 0.035 | 0.046 | 0.044 | 0.028 | 0.027 |
| largest bias, held and through a wake (V) | wellbias | at most 0.65 | 0.455 | 0.605 | 0.278 | 0.554 | 0.215 |
| largest bias over the whole record, supply ramp and three wakes (V) | macro | at most 0.65 | 0.454 | 0.605 | 0.278 | 0.554 | 0.235 |
| largest bias through the supply ramp, ring released (V) | startup | | 0.459 | 0.603 | 0.287 | 0.555 | 0.256 |
| both wells within 10 mV after ring_en (ns) | wellbias | | 11.8 | 31.2 | 10.8 | 8.9 | 5.2 |
| drive current with the ring running (uA) | wellbias | | 106.0 | 80.6 | 61.8 | 178.1 | 123.3 |
| ring core current with the ring held (uA) | wellbias | | 0.49 | 0.27 | 0.18 | 0.86 | 0.77 |
| phase margin of the p-well follower (deg) | biasloop | at least 45 | 68.5 | 50.8 | 180 | 59.5 | 180 |
| phase margin of the p-well level loop (deg) | biasloop | at least 45 | 180 | 180 | 180 | 180 | 180 |
| set well within 10 mV after VDD good, drive alone from its schematic (us) | startup | | 42.2 | 35.3 | 1.5 | 15.3 | 0.9 |

Bench inject forces 20 uA out of the n-well and into the p-well in turn with the ring running, then a 1 pC pulse (100 uA for 10 ns) and a 10 pC pulse (1 mA for 10 ns) into each, and 20 uA into each well in sleep. The 0.65 V bound sits on the 1 pC pulse; the 10 pC pulse is judged on recovery, with its peak printed, since holding it under 0.65 V at ss_cold would take about 300 pF on the well or an active stage of some milliwatts. A margin of 180 deg means that the loop gain stays under 0 dB at every frequency: the level loop everywhere, since the p-well is set by the balance of the source chain against the mirror, and the follower at the hot corners, where the p-well rests on VSS through the shunt in its linear region. Bench biasloop opens each loop in the ring's own extracted netlist and takes the loop gain from a voltage and a current injection there; the follower's unity gain is at 62.5 MHz at ss_cold.

At typical the drive draws 106 uA, about 0.19 mW, which is inside the 2.80 mW of the power row.

Over the 20 fixed-seed mismatch samples at ss_cold (rows bias_mismatch_ss_cold of bench wellbias and coverage_mismatch_ss_cold of bench coverage), VDD - VNW lies between 0.603 and 0.604 V and VPW between 0.549 and 0.584 V with the ring running, and the largest bias, held and through a wake, between 0.605 and 0.610 V. At tt the largest bias over the 20 samples of bench duty lies between 0.452 and 0.454 V (row bias_mismatch). The replica's two devices are twice the area of the former minimum devices at the same W/L, because the loop multiplies their threshold mismatch through the body effect.

## Characteristics

Each figure is from its bench at the five corners (tt at 1.8 V and 27 C; ss_cold and ss_hot at 1.62 V, -40 and 125 C; ff_cold and ff_hot at 1.98 V, -40 and 125 C). All are extracted except where the Source column says otherwise. The well drive's figures are in the part above.

| Parameter | Bench | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| chosen band | trim | | 1 | 0 | 0 | 3 | 3 |
| lowest frequency in the chosen band (MHz) | trim | at most 218 | 177.35 | 152.16 | 149.21 | 201.08 | 208.65 |
| highest frequency in the chosen band (MHz) | trim | at least 294 | 319.85 | 309.76 | 318.10 | 306.91 | 306.96 |
| margin of the chosen band at its nearer edge (%) | coverage | at least 3 (goal) | 8.79 | 5.36 | 8.20 | 4.39 | 4.29 |
| CLK frequency after READY, VC set for 256 MHz (MHz) | macro | 253.44 to 258.56 | 255.90 | 255.75 | 255.99 | 255.86 | 255.90 |
| VC found by bench macro for 256 MHz (V) | macro | | 0.665 | 0.416 | 0.645 | 0.666 | 0.923 |
| EN rise to period within 2%, worst of three wakes (ns) | macro | at most 40 | 28.03 | 22.74 | 28.45 | 23.93 | 26.99 |
| EN rise to READY (ns) | macro | at most 150 | 70.54 | 85.44 | 72.09 | 72.34 | 67.44 |
| runt pulses on CLK, wakes, and power-up with both latches at 1 | macro | 0 | 0 | 0 | 0 | 0 | 0 |
| partial pulses on clk_gated, EN fall in 10 ps steps | en_fall | 0 | 0 | 0 | 0 | 0 | 0 |
| analog supply current with EN low, 300 to 400 ns (uA) | sleep | at most 2 | 0.550 | 0.390 | 0.336 | 0.837 | 0.971 |
| the same, settled at 20 us (uA), `make sleep_settled` | sleep_settled | | 0.488 | 0.272 | 0.187 | 0.857 | 0.847 |
| CLK duty cycle into 0.5 pF, worst of 218, 256 and 294 MHz (%) | duty | 42 to 58 | 50.78 | 49.25 | 48.78 | 51.68 | 52.65 |
| clk to clk_gated rise less fall delay (ps) | duty | | -21 | -62 | +5 | -30 | -18 |
| start-up from a supply ramp, noise alone (ns) | startup | at most 100 | 15.44 | 40.83 | 25.55 | 8.72 | 8.88 |
| supply power at 256 MHz, CLK into 0.5 pF (mW) | macro | at most 4.5 at tt | 2.80 | 1.84 | 1.76 | 4.48 | 4.18 |
| model against transistors, five VC points (%), model | model | at most 3 | 0.73 | 0.82 | 0.96 | 0.44 | 0.45 |
| frequency change over 1.62 to 1.98 V, band 1 at VC 0.8 V (%) | supply | at most 10 (stretch) | 47.1 | 55.1 | 50.7 | 46.2 | 45.7 |

At typical alone:

| Parameter | Bench | Limit | Value | Source |
|---|---|---|---|---|
| supply power at 256 MHz, CLK into 0.5 pF, well drive included | macro | at most 4.5 mW | 2.80 mW | extracted |
| phase noise at 1 MHz | noise | at most -100 dBc/Hz | -102.76 dBc/Hz | schematic cell, estimate from .noise |
| CLK duty cycle, 20 mismatch samples | duty | 42 to 58% | 48.47 to 54.52% | extracted |
| largest forward well bias, 20 mismatch samples | duty | at most 0.65 V | 0.452 to 0.454 V | extracted |
| sequencer testbench failures, RTL and gate netlist | seq | 0 | 0 of 3870 checks | model |
| X or Z outputs 40 ns after EN low, 18 reset cases | seq | 0 | 0 | model |
| wake failures and most CLK pulses in sleep, 18 reset cases | seq | 0 and at most 1 | 0 and 1 | model |
| setup slack, ss_n40C_1v60 and ss_100C_1v60 | flow | at least 0 ns | 0.192 ns | Liberty, routed |
| hold slack, ff_n40C_1v95 and ff_100C_1v95 | flow | at least 0 ns | 0.211 ns | Liberty, routed |
| router DRC and antenna violations | flow | 0 | 0 | routed |
| sequencer leakage | flow | reported | 566.7 nW | ff_100C_1v95 Liberty |

The sleep row of the specification is the 300 to 400 ns window, while the held nodes still drift, so it is the pessimistic figure (review item F5). Of the 0.971 uA at ff_hot, the ring core draws 0.888 uA, most of it the well drive's p-well set loop (0.753 uA from VDD with the ring held in bench wellbias), the D2S 0.020 uA and the buffer 0.063 uA. The routed sequencer, on its own supply in the same bench, draws 0.078 uA more and is not in the figure; its Liberty leakage at ff_100C_1v95 is 566.7 nW (bench flow), a state average that is pessimistic against the transistor figure. `make sleep_settled` runs the same circuit to 20 us and averages 19 to 20 us: 0.488 uA at tt, 0.272 at ss_cold, 0.187 at ss_hot, 0.857 at ff_cold and 0.847 uA at ff_hot. At ff_cold the settled figure is 0.021 uA above that run's own 300 to 400 ns window (0.836 uA): the ring core's current rises between the two windows, for a reason not traced; at the other corners the settled figure is below the window's.

The phase-noise figure is an estimate, not a periodic noise analysis. The integrated differential output noise of one cell at its balanced point in band 0 with VC at 0.8 V (2.06 mV rms at tt) is divided by the crossing slope of the running ring (3.77 V/ns at 309.2 MHz), which gives 0.55 ps for each of the six transitions of a period, and L(df) = 10 log10(6 sigma^2 f0^3 / df^2).

Outside the five corners, at the crossings of the specification's ranges (`make crossings`, doc/crossings.md), every row that the benches feed holds, and the largest forward bias is 0.624 V, at ss, 1.98 V, -40 C, where the former generator gave 0.674 V. The power row is judged at typical; at ff_cold the macro draws 4.48 mW at 256 MHz and 4.61 mW at the top of its band (306.75 MHz), the well drive's 0.35 mW included.
## Sequencer

The sequencer (rtl/tileclock_seq.sv) goes through the stock OpenROAD flow on sky130_fd_sc_hd (`make flow`, flow/run.sh) in a 50 by 50 um die at 320 MHz, above the highest frequency of any chosen band (319.85 MHz at tt). The flow times four Liberty corners, ss_n40C_1v60, ss_100C_1v60, ff_n40C_1v95 and ff_100C_1v95, with a derate of 0.95 early and 1.05 late on every cell and net delay. The routed block holds 33 cells, 9 of them the clock tree (clkbuf_4). EN and ring_en are false paths: EN rises while the ring is held, its release is caught by the two-stage synchroniser, and its fall is the subject of bench en_fall.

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
| tt | 1 | 0.73% | 93.0 ns |
| ss_cold | 0 | 0.82% | 115.9 ns |
| ss_hot | 0 | 0.96% | 110.8 ns |
| ff_cold | 3 | 0.44% | 81.4 ns |
| ff_hot | 3 | 0.45% | 78.3 ns |

The longest READY comes at VC 1.3 V, the slowest of the five points. The VC that bench macro finds for 256 MHz at each corner is in the Characteristics table; the model's READY has not been compared with the transistors' at that point (review item D8).

## Curves

![Tuning curves of the four bands at the five corners](plots/bands.png)

![Frequency range of each band at each corner](plots/coverage.png)

![Tuning curve in the chosen band](plots/tuning.png)

![Duty cycle against frequency](plots/duty.png)

![Wake from EN at typical](plots/wake.png)

![Ring core layout](plots/ring_layout.png)

The tuning curves are the model tables of bench model, the ranges are from bench trim, the chosen band's curve from bench macro, the duty cycle from bench duty and the wake from bench macro, all on the extracted ring. The layout plot is drawn from the GDS by scripts/layout_png.py (`make layout_png`). The other plots are made by `make plots` (scripts/plots.py) from the run folder of `signoff run signoff/tileclock.toml` of this version.

## Design

The delay cell (tileclock_cell) has an NMOS main pair (4.9/0.25 um in two fingers) on a shared footer node, a PMOS auxiliary pair (1.0/0.15 um) driven from the stage two back, diode-connected (1.14 um in two fingers) and cross-coupled (0.8 um) PMOS loads and two pfet_01v8 varactors (7.44/4 um). The main pair's body is the p-well VPW over deep n-well, and the loads' and auxiliary pair's body is the n-well VNW. The varactors have their well on the stage node, their gate on VC, and source and drain on VSS, so no inversion layer can form and the C-V curve is monotonic at every corner (doc/first_measurement.md). The auxiliary pair is kept at 0.88 and the cross-coupled pair at 0.70 of the diode load, because a larger auxiliary pair or a weaker cross-coupled pair lets the ring fall into a common-mode oscillation at ss_cold.

Each band bank (tileclock_band) puts a unit (6.1 by 6.1 um) and a double (8.63 by 8.63 um, twice the unit's area) cap_mim_m3_1 on each stage node, each to VSS through an nfet_01v8 switch. An off capacitor's bottom plate is tied to its own stage node by a 0.42/4 um pfet_01v8, so it swings with the node inside the rails and holds no charge that a wake must move.

The well drive (tileclock_bias) is described under Power-up and well drive: a 600 um load-type diode clamp with an nfet sink on the n-well, and on the p-well a replica loop that sets the level at nanoamperes with a flipped voltage follower of gain 10 that drives it; both wells go to their rails in sleep.

The D2S (tileclock_d2s) is an nfet_01v8 pair with a PMOS mirror load and a self-biased tail, followed by an inverter and a NOR with the inverted enable, which parks clk_int low. The CLK buffer (tileclock_buf) is four inverters into 0.5 pF. Every PMOS that is off in sleep has a channel length of 0.18 um, because at ff_hot a pfet_01v8 leaks about 150 nA/um at 0.15 um and under 2 nA/um at 0.18 um.

The sequencer (rtl/tileclock_seq.sv) holds a two-stage synchroniser, a 4-bit counter, the gate-enable and READY registers, a dlxtp latch that passes the gate enable to the dlclkp clock gate only while clk_int is high, and a dlxtn copy of the clock gate's latch, which holds ring_en high while a committed pulse is still to come. The three kit cells are instantiated by name and keep their cells through the flow.

The ring core is drawn (doc/layout.md): 125.3 by 97.0 um, with interdigitated main and load pairs between dummies, auxiliary wires of equal length, the main pairs' p-well over deep n-well and the well drive on the right and along the bottom. The loads' n-well VNW, which holds the drive's n-well clamp as well, lies inside a p-tap ring to VSS and an n-well ring to VDD, and each of the two deep n-wells inside the kit's n-well ring, tied to VDD on every side. Power switches and their drivers, ESD structures and any other junction that can be forward-biased into the substrate must be placed at least 50 um from the block's outline, and should carry their own guard rings: electrons injected into the p substrate diffuse tens of micrometres, and the rings collect those that come near but not those that pass deeper than the n-well, so distance lets most of them recombine or reach other taps first. The 50 um is a layout rule of the block, not a simulated figure (doc/layout.md, Guard rings).

## Limits of this version

The D2S, the CLK buffer and the sequencer's placement next to the ring are not drawn, so the macro has no layout of its own yet. The frequency moves by about 50% over the supply range (a stretch row), and the phase-noise estimate misses its stretch row by 2.2 dB. A band chosen once holds neither 256 MHz across the supply nor, at the fast process and 1.98 V, the whole 218 to 294 MHz window across the temperature range; the model's supply dependence is one slope from the chosen band, an unknown EN is not flagged by the model, the 256 MHz point of the model is not compared with the transistors', and the sequencer is timed at 320 MHz while the ring can run faster within the port ranges (review items D5 to D9). The parasitic pnp and npn of the forward-biased wells are not in the benches; the injection figures are the MOS models' junctions alone. signoff/pending lists every open item.
