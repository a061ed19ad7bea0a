Design review findings
======================

The plan of tileclock was reviewed before design work by readers who had only the specification and the plan. The table keeps each finding that held, with the fix taken and the test or run that covers it. Runs named here are benches of ``signoff/tileclock.toml``. A second reading of the plan gave the cases S1 and S2. The F rows were found in the netlists, benches and clean-clone CI run of the first cut, and the W rows in a reading of the changed plan with short runs of the kit's junction models.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Four binary bands cannot cover the corner spread of the ring if band 0 tunes by less than 2.3 in capacitance, so a corner is left with no band that holds 218 to 294 MHz.
     - serious
     - Band 0 is sized for a tuning ratio of at least 2.3, the unit capacitor follows the tiling rule with 3% margin, and the ring's spread was measured at all five corners first.
     - Bench trim at every corner. Its log gives each band's frequencies, the band steps, the chosen band and the coverage margin.
   * - R2
     - The common-mode step at wake couples through the varactors into VC and spoils the 40 ns settling.
     - serious
     - A MIM kick on stage 1 starts the ring, and the total varactor capacitance on VC is kept under 1.2 pF (11.8 ns with the 10 kOhm source at ss_cold). The diode loads do not hold the outputs near the running common mode in sleep, since they carry no current there, and the nodes float to about VDD. The step on VC is therefore near the full 0.9 V, and VC recovers in about 15 ns at tt. Off band plates follow their node (see R6), so they add no slow tail.
     - Bench macro prints settle_ns as the worst of wakes at VC 0.2 V, at the 256 MHz point and at VC 1.4 V.
   * - R3
     - Duty judged in bands and at frequencies the counter never uses fails a design that is right at 256 MHz.
     - serious
     - Duty is measured in the band that the bench's own trim search chooses, at the VC values for 218, 256 and 294 MHz.
     - Bench duty at every corner and over 20 mismatch samples at typical.
   * - R4
     - With reset only through clocked steps, no register leaves X while EN is low.
     - serious
     - EN low resets every register asynchronously, and ring_en is EN or clk_int, so a high phase in flight finishes whole.
     - Bench macro, with EN falling at eight points across one period and 0.3 ns ahead of a rising edge. The reset test of bench seq (row seq_reset) starts every register from X in Icarus, holds EN low, and counts X or Z outputs from 40 ns on: 0 in the CI run of this version.
   * - R5
     - With the D2S on the EN pin, sleep entry cuts the last pulse and locks the synchroniser up with the core on.
     - serious
     - The D2S and the ring footer both follow ring_en, not EN.
     - Bench sleep, which enters sleep through EN in the whole macro, and the EN-fall runs of bench macro, which check that ring_en falls.
   * - R6
     - A minimum-size bottom-plate holder leaves an off band capacitor on the node.
     - serious
     - The holder is a long pfet_01v8 (W 0.42 um, L 4 um) whose resistance is far above ten times the capacitor's reactance at 218 MHz. It ties an off plate to its own stage node rather than to VDD. Held at VDD, the plate swung above VDD and forward-biased the holder's drain at each peak, and it took about 20 ns to recover after a wake.
     - Bench trim, whose log shows each band step.
   * - R7
     - Wiring the double capacitor to the wrong switch only swaps two codes, so the planted fault could not be caught.
     - serious
     - The planted slip draws the double capacitor as a unit, so band 3 is missing.
     - The fault entry tests/faults/band_double_as_unit.patch (the double drawn with the area of a unit, in the layout and the schematic), which range_low catches at ff_cold and ff_hot, where band 3 is chosen, in the faults check of ``signoff/tileclock.toml``.
   * - R8
     - The CPU estimate of CI was low.
     - serious
     - Budgets are per bench in CPU minutes, with a whole-CI ceiling of 150 CPU minutes.
     - The CI log, which gives the CPU time of each bench after each signoff run (scripts/bench_times.tcl). The whole models configuration took 49 CPU minutes (6 min 45 s on 8 cores) in the clean-clone CI run of this version, 18.5 of them in the duty bench with its 20 samples.
   * - R9
     - The flow timed the wrong Liberty corners.
     - minor
     - Setup at both slow libraries, hold at both fast libraries, 5% derate.
     - Bench flow (rows flow_setup and flow_hold) times the routed sequencer at ss_n40C_1v60 and ss_100C_1v60 for setup and at ff_n40C_1v95 and ff_100C_1v95 for hold, with a derate of 0.95 early and 1.05 late. In the CI run of this version: 0.192 ns of setup and 0.211 ns of hold slack.
   * - R10
     - READY rose one period before the first CLK pulse.
     - minor
     - READY is registered one clk_int edge after the gate enable.
     - Bench macro, whose first CLK pulse after READY is checked for runts.
   * - R11
     - At VC 1.4 V the chosen band runs well above the flow's 320 MHz.
     - minor
     - The macro must not lock up there.
     - Bench macro wakes the ring at VC 1.4 V at every corner. A whole-macro run at VC 1.4 V at ff_cold belongs to the crossing runs outside CI.
   * - R12
     - The buffer's final PMOS is the largest sleep leaker.
     - minor
     - None needed, the row closes with margin.
     - Bench sleep prints the share of each block.
   * - S1
     - EN falls 0.3 ns before clk_int rises. ring_en drops, the D2S starts to park, while the clock gate has already latched the old enable and passes a pulse a few hundred picoseconds long.
     - serious
     - A kit latch open while clk_int is high passes the gate enable to the clock gate, so GATE never moves near a rising edge. A second kit latch copies the clock gate's latch and keeps ring_en high until the gate has closed and clk_int is low again. An EN fall in a low phase now lets one more whole pulse through.
     - Bench macro steps the EN fall over one whole period of clk_int and 0.3 ns ahead of a rising edge, and counts runts and lock-ups. Bench en_fall steps it across the clock gate's window in 10 ps steps on the gate netlist at every corner (row en_fall).
   * - S2
     - The duty bench has no clock-tree buffers of the routed sequencer in the CLK path, whose skew adds to the 230 ps budget.
     - serious
     - Once the flow exists, the clk to clk_gated path is taken with its buffers and wire loads from the routed netlist into the duty and macro benches, inside the 230 ps budget.
     - Benches macro, sleep and en_fall hold the routed sequencer (``make flow``, the kit cells with the routed wire loads of the flow's SPEF), and bench duty its clk to clk_gated path (scripts/clock_path.tcl). In the CI run of this version the path's rise delay less its fall delay is -62 ps (ss_cold) to +5 ps (ss_hot) over the corners and -27 to -4 ps over the 20 samples, inside the 70 ps of the inverters and clock gate, and duty is 50.39 to 52.99% at the corners and 47.89 to 53.28% over the samples.
   * - F1
     - No band covers 218 to 294 MHz at ss, 1.62 V and -40 C, where the cell stack runs in weak inversion and the ring's corner spread (about 4.0) exceeds what four bands cover.
     - serious
     - A forward bias of the load n-well (VNW below VDD) and of the main-pair p-well over deep n-well (VPW above VSS), set by a transistor generator inside tileclock_ring (doc/failures/ss-cold-band-coverage.md holds the attempts).
     - Benches trim, macro and startup at every corner, and coverage in ``signoff/tileclock_ring.toml`` on the extracted ring. In the CI run of this version: range_low at most 210.82 MHz (ff_hot), range_high at least 303.53 MHz (ss_cold), a coverage margin of at least 3.24% (ss_cold), main within 0.9% of 256 MHz and startup at most 26.19 ns (ss_cold), all on the extracted ring.
   * - F2
     - The varactor wells' junction to the substrate was missing from the schematic, and the thin margins at ss_hot and ff_hot would not survive extraction.
     - serious
     - The ring is drawn, and every row that holds it is simulated on its extracted netlist with the missing well junctions added (see W5).
     - Coverage, range_low and range_high on the extracted ring at every corner.
   * - F3
     - The gate latch and its copy in the sequencer have no reset, so with EN low a latch that powers up at 1 runs the ring for a cycle, and bench macro hid this with .ic on the latch.
     - serious
     - The latches stay without reset (see W1) and clear themselves within one cycle of clk_int.
     - Bench macro powers the macro up from a discharged chip with EN low, brings the gate latch and its copy up at 1 without .ic, checks that the ring stops by itself and then wakes it from EN, counting runts over the whole record. In the CI run of this version: no runt and no lock-up at any corner. The reset test of bench seq runs all eight power-up states of the three latches without reset, and its testbench powers up with all three at 1: no X or Z output from 40 ns after EN low, and at most one whole CLK pulse.
   * - F4
     - The wake step drives about 0.9 V of charge from the six stage nodes through the varactors into VC, which recovers with the 10 kOhm source.
     - serious
     - Not mended at the cause. Two attempts, a fixed capacitor of about 0.33 pF from RING_EN to VC, first on RING_EN itself and then behind two inverters, cut the wake at VC 1.4 V from about 30 to 10 to 12 ns at ss_hot, but made the wake at the 256 MHz point slower (29 to 32 ns against 15 ns), because near the operating point the varactors take little charge and a fixed capacitor overshoots. Both were taken out. The settle row is met without them, with the varactor grown only as far as the band-0 ratio at ff_hot needs (doc/failures/wake-vc-charge.md).
     - settle_ns of bench macro, the worst of the wakes at VC 0.2 V, at the 256 MHz point and at VC 1.4 V, at every corner. In the CI run of this version: at most 30.03 ns (ss_hot) against 40 ns.
   * - F5
     - Bench sleep averages the current 300 to 400 ns after EN falls, while the held nodes still drift, so its figure is not the settled current.
     - minor
     - The short window stays in CI, since it is the pessimistic one.
     - Bench sleep at every corner, and ``make sleep_settled``, which runs the same circuit to 20 us and averages 19 to 20 us: 0.429 uA at tt, 0.206 at ss_cold, 0.264 at ss_hot, 0.800 at ff_cold and 1.151 uA at ff_hot, against 0.577 to 1.263 uA in the short window of the same run. The current has stopped drifting by 5 us, within 0.01 uA of the 20 us figure at every corner.
   * - W1
     - A reset of the gate latch and its copy from EN brings back the S1 runt.
     - serious
     - EN stays off those latches' reset pins.
     - Bench en_fall steps the EN fall across the clock gate's window in 10 ps on the gate netlist at every corner, as the project's own row en_fall (partial pulses on clk_gated, at most 0). In the CI run of this version: 0 at every corner.
   * - W2
     - The wake step knocks the well bias off through the main pair's and the loads' junctions, and a clamp of nanoamperes takes microseconds to recover.
     - serious
     - Each well has a 24 by 24 um MIM bypass capacitor (about 1.2 pF) to its own rail, and a 12 by 12 um one to the other rail, so that a supply ramp lifts each well by about 0.2 VDD at once and no further (doc/failures/well-ramp-kick-ff-cold.md).
     - Bench macro prints bias_max_v, the largest forward bias of either well over its whole record, wakes included, held to 0.65 V at every corner by the row bias_wake, and bench duty prints it over the 20 mismatch samples (row bias_mismatch). In the CI run of this version: bias_max_v at most 0.633 V (ss_cold), and 0.443 to 0.507 V over the 20 samples.
   * - W3
     - A junction clamped at a fixed current falls about 3 mV/K, so a bare clamp set for cold leaves ss_hot unbiased.
     - serious
     - The generator in ip/tileclock_bias.spice follows headroom, not a junction. A replica of a load over a main device, bodies on the wells, draws current only where their thresholds leave room under VDD, and a mirror of it pulls the p-well down against a pull-up of five l 20 um pfets in series, so the p-well rises where headroom is short (cold, slow) and falls to VSS where it is not. The n-well is pulled down from VDD by an nfet sink that mirrors a second chain of five l 20 um pfets into a diode, and rests where that current meets its clamp and the loads' junctions. Both wells have a clamp: a 0.6/2 um nfet diode on the p-well and a 0.42/0.15 um load-type pfet diode on the n-well, which hold them under 0.65 V (doc/failures/bias-ss-zero-supply.md and doc/failures/ss-cold-band-coverage.md).
     - Bench wellbias prints VDD - VNW, VPW and the well currents at every corner. In the CI run of this version, VDD - VNW / VPW with the ring running: tt 0.470 / 0.115 V, ss_cold 0.618 / 0.578 V, ss_hot 0.253 / 0.022 V, ff_cold 0.560 / 0.299 V, ff_hot 0.252 / 0.014 V; the row wells_bias holds the largest of either, through a wake, to 0.65 V (at most 0.634 V, ss_cold).
   * - W4
     - The two coverage conditions of the first plan were not sufficient, since band 3 reaches down only to F x 218/(294 S).
     - serious
     - The bands are judged by the bound 294 (1 + m) <= F <= 294 S/(1 + m) with m = 3%, which the coverage margin of the chosen band measures directly.
     - Bench trim prints margin_pct at every corner, and the goal on coverage in ``signoff/tileclock_ring.toml`` holds it to 3%. In the CI run of this version: at least 3.24% (ss_cold).
   * - W5
     - Magic extracts the n-well as area capacitance only and the p-well over deep n-well at about a third, so the extracted ring would run some 9% fast.
     - serious
     - ``make pex`` adds the missing well junctions at the drawn areas and edges (scripts/ring_pex.tcl), and both configurations simulate that netlist (extracted = "path").
     - The pex and lvs checks of ``signoff/tileclock_ring.toml``, and every bench that holds the ring. The per-well figures are in the ``make pex`` log and doc/layout.md.
   * - W6
     - The locked coverage row asks for 0% of margin, the plan for 3%.
     - minor
     - A goal of at least 3 on the worst coverage figure (spec.coverage) in ``signoff/tileclock_ring.toml``.
     - The goals check of that configuration. In the CI run of this version: at least 3.24% (ss_cold).
