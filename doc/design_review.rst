Design review findings
======================

The plan of tileclock was reviewed before design work by readers who had only the specification and the plan. The table keeps each finding that held, with the fix taken and the test or run that covers it. Runs named here are benches of ``signoff/tileclock.toml``. A second reading of the plan gave the cases S1 and S2. The F rows were found in the netlists, benches and clean-clone CI run of the first cut, the W rows in a reading of the changed plan with short runs of the kit's junction models, and the D rows in a third review of the built and drawn macro; D5 to D9 are built with the rest of the macro and the PLL in the next version, and are marked so.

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
     - The CI log, which gives the CPU time of each bench after each signoff run (scripts/bench_times.tcl). In the clean-clone CI run of this version the benches of the models configuration took 118.5 CPU minutes, 34.5 of them in the duty bench with its 20 samples and 33.5 in bench macro, and those of the drawn ring 16.1; the whole run took 146 CPU minutes, 22 minutes 4 seconds on 8 cores. An earlier run of the same figures took 152 CPU minutes in all, so the whole run sits at the ceiling of 150 CPU minutes, and the benches (134.6 CPU minutes) under it.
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
     - Benches macro, sleep and en_fall hold the routed sequencer (``make flow``, the kit cells with the routed wire loads of the flow's SPEF), and bench duty its clk to clk_gated path (scripts/clock_path.tcl). In the CI run of this version the path's rise delay less its fall delay is -62 ps (ss_cold) to +5 ps (ss_hot) over the corners and -39 to -2 ps over the 20 samples, inside the 70 ps of the inverters and clock gate, and duty is 48.78 to 52.65% at the corners and 48.47 to 54.52% over the samples.
   * - F1
     - No band covers 218 to 294 MHz at ss, 1.62 V and -40 C, where the cell stack runs in weak inversion and the ring's corner spread (about 4.0) exceeds what four bands cover.
     - serious
     - A forward bias of the load n-well (VNW below VDD) and of the main-pair p-well over deep n-well (VPW above VSS), set inside tileclock_ring, first by a transistor generator (doc/failures/ss-cold-band-coverage.md holds the attempts) and now by the well drive of D1.
     - Benches trim, macro and startup at every corner, and coverage in ``signoff/tileclock_ring.toml`` on the extracted ring. In the CI run of this version: range_low at most 208.65 MHz (ff_hot), range_high at least 306.91 MHz (ff_cold), a coverage margin of at least 4.29% (ff_hot), main within 0.9% of 256 MHz and startup at most 40.83 ns (ss_cold), all on the extracted ring.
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
     - settle_ns of bench macro, the worst of the wakes at VC 0.2 V, at the 256 MHz point and at VC 1.4 V, at every corner. In the CI run of this version: at most 28.45 ns (ss_hot) against 40 ns.
   * - F5
     - Bench sleep averages the current 300 to 400 ns after EN falls, while the held nodes still drift, so its figure is not the settled current.
     - minor
     - The short window stays in CI: at the worst corner, ff_hot, it is the pessimistic figure.
     - Bench sleep at every corner, and ``make sleep_settled``, which runs the same circuit to 20 us and averages 19 to 20 us: 0.488 uA at tt, 0.272 at ss_cold, 0.187 at ss_hot, 0.857 at ff_cold and 0.847 uA at ff_hot, against 0.333 to 0.956 uA in the short window of the same run. At ff_cold the settled current is 0.021 uA above the short window, as the ring core's current rises between the two windows (not traced further); at the other corners it is below it. The current has stopped drifting by 5 us, within 0.01 uA of the 20 us figure at every corner.
   * - W1
     - A reset of the gate latch and its copy from EN brings back the S1 runt.
     - serious
     - EN stays off those latches' reset pins.
     - Bench en_fall steps the EN fall across the clock gate's window in 10 ps on the gate netlist at every corner, as the project's own row en_fall (partial pulses on clk_gated, at most 0). In the CI run of this version: 0 at every corner.
   * - W2
     - The wake step knocks the well bias off through the main pair's and the loads' junctions, and a clamp of nanoamperes takes microseconds to recover.
     - serious
     - The first fix was a 24 by 24 um MIM bypass from each well to its own rail and a 12 by 12 um one to the other (doc/failures/well-ramp-kick-ff-cold.md). The well drive of D1 replaced it: each well is held from a standing current of tens of microamperes while the ring runs, both wells sit on their rails in sleep and are restored at wake, and a 12 by 12 um capacitor holds the p-well through a fast supply ramp (doc/failures/drive-pwell-supply-ramp.md).
     - Bench macro prints bias_max_v, the largest forward bias of either well over its whole record, supply ramp and wakes included, held to 0.65 V at every corner by the row bias_wake; bench wellbias prints the time for both wells to come within 10 mV after ring_en. In the CI run of this version: bias_max_v at most 0.605 V (ss_cold), the wells within 10 mV at most 31.2 ns after ring_en (ss_cold) and 25.7 to 39.0 ns over the 20 samples there, inside the 40 ns of the settle row (settle at most 28.45 ns).
   * - W3
     - A junction clamped at a fixed current falls about 3 mV/K, so a bare clamp set for cold leaves ss_hot unbiased.
     - serious
     - The p-well level follows headroom, not a junction: a replica of a load over a main device, bodies on the wells, draws current only where their thresholds leave room under VDD, so the p-well rises where headroom is short (cold, slow) and falls to VSS where it is not. The n-well is held by a load-type pfet diode with its body on the well, whose voltage follows the loads' threshold over temperature, at the current of an nfet sink (doc/datasheet.md, Power-up and well drive).
     - Bench wellbias prints VDD - VNW and VPW at every corner, and coverage in ``signoff/tileclock_ring.toml`` judges the band margin that the bias buys. In the CI run of this version, VDD - VNW / VPW with the ring running: tt 0.453 / 0.114 V, ss_cold 0.603 / 0.568 V, ss_hot 0.276 / 0.000 V, ff_cold 0.553 / 0.309 V, ff_hot 0.213 / 0.000 V; the row wells_bias holds the largest of either, through a wake, to 0.65 V (at most 0.605 V, ss_cold), and coverage is 8.20% at ss_hot.
   * - W4
     - The two coverage conditions of the first plan were not sufficient, since band 3 reaches down only to F x 218/(294 S).
     - serious
     - The bands are judged by the bound 294 (1 + m) <= F <= 294 S/(1 + m) with m = 3%, which the coverage margin of the chosen band measures directly.
     - Bench trim prints margin_pct at every corner, and the goal on coverage in ``signoff/tileclock_ring.toml`` holds it to 3%. In the CI run of this version: at least 4.29% (ff_hot).
   * - W5
     - Magic extracts the n-well as area capacitance only and the p-well over deep n-well at about a third, so the extracted ring would run some 9% fast.
     - serious
     - ``make pex`` adds the missing well junctions at the drawn areas and edges (scripts/ring_pex.tcl), and both configurations simulate that netlist (extracted = "path").
     - The pex and lvs checks of ``signoff/tileclock_ring.toml``, and every bench that holds the ring. The per-well figures are in the ``make pex`` log and doc/layout.md.
   * - W6
     - The locked coverage row asks for 0% of margin, the plan for 3%.
     - minor
     - A goal of at least 3 on the worst coverage figure (spec.coverage) in ``signoff/tileclock_ring.toml``.
     - The goals check of that configuration. In the CI run of this version: at least 4.29% (ff_hot).
   * - D1
     - The wells are held by nanoamperes, so current injected into the substrate pushes them far past the forward-bias limit; no guard ring surrounds the forward-biased wells.
     - serious
     - The well drive (ip/tileclock_bias.spice): a 600 um load-type diode clamp with an nfet sink holds the n-well, and a flipped voltage follower with a shunt of mirror gain 10 holds the p-well at the level of a nanoampere replica loop. In sleep the forward bias is removed (VNW to VDD, VPW to VSS) and restored at wake, since holding it would cost 62 to 178 uA against the 2 uA sleep row. The drawn ring surrounds the loads' n-well with a p-tap ring to VSS and an n-well ring to VDD, and each deep n-well with the kit's n-well ring, tied to VDD on every side; the datasheet asks for 50 um from substrate injectors (doc/layout.md, Guard rings).
     - Bench inject at every corner, with the rows inject_nw_dc, inject_pw_dc, inject_1pc, inject_10pc_recovery, inject_10pc_running, inject_sleep and the reported inject_10pc_peak; drive_loop_pm of bench biasloop; the sleep and power rows with the drive; DRC and LVS of ``signoff/tileclock_ring.toml``. In the CI run of this version: 20 uA moves the n-well by at most 25.4 mV and the p-well by at most 11.7 mV (ss_hot), 1 pC leaves at most 0.636 V (ss_cold), 10 pC peaks at 0.752 to 0.984 V and leaves the ring running and the wells within 3.02 mV after 1 us, 20 uA in sleep gives at most 0.046 V, the follower has 50.8 deg at ss_cold, sleep is at most 0.971 uA and power 2.80 mW.
   * - D2
     - The well bias's mismatch is checked only at tt, where its margin is widest; at ss_cold one sample passed 0.65 V and the p-well fell by up to 117 mV.
     - serious
     - The replica's two devices are twice the area of the former minimum devices, and the rows run over the 20 fixed-seed samples at ss_cold as well.
     - Row bias_mismatch_ss_cold (bench wellbias, 20 samples at ss_cold) and row coverage_mismatch_ss_cold of ``signoff/tileclock_ring.toml`` (bench coverage, every sample covered). In the CI run of this version: the largest bias 0.605 to 0.610 V, VPW 0.549 to 0.584 V, and every sample covered in band 0 with 3.10% (sample 12) to 6.04% of margin.
   * - D3
     - The extraction puts every varactor's source and drain junction on stage node s1n, and LVS does not compare areas.
     - serious
     - The completion (scripts/completion.tcl, scripts/ring_pex.tcl) shares each lump that Magic makes out to the devices of its net, each with the areas and perimeters drawn in its lone cell (scripts/ring_cells.tcl), and fails when a terminal carries more or less diffusion than is drawn under it. The bands were re-tiled on the corrected netlist (unit 6.1 um, double 8.63 um).
     - The completion cases of tests/cases/completion.test (among them more-than-drawn, lump-more-than-drawn, less-than-drawn and two-lumps), ``make pex``, which stops when scripts/ring_compare.tcl finds a device whose width, areas or capacitor size differ from the schematic, and the table of stage node capacitance in doc/layout.md (spread 0.66% with the kick set apart). Coverage in the CI run of this version: at least 4.29% (ff_hot).
   * - D4
     - The MIM capacitor's plate-to-plate term is counted twice.
     - serious
     - The completion takes out of the line between a capacitor's plates the term that Magic gives the lone kit cell of that size, extracted alone (3.77 fF on the unit and 7.19 fF on the double at the present sizes), and keeps the rest of the placed term, which is coupling to the stage's metal-4 spine.
     - The plate-term cases of tests/cases/completion.test (plate-term, plate-terms-summed, plate-line-missing, plate-line-small, plate-no-lone-cell), the table of mim plate terms that ``make pex`` prints, and doc/layout.md (Mim plate terms).
   * - D5
     - A band chosen once cannot hold 256 MHz across the supply.
     - serious
     - Next version, with the PLL's band choice.
     - Not covered in this version; listed in doc/datasheet.md, Limits of this version.
   * - D6
     - An unknown EN makes the model clock and raise READY without a message.
     - serious
     - Next version.
     - Not covered in this version.
   * - D7
     - The model's supply dependence drifts beyond 3% off the corner's supply, and nothing checks VDD, VC or the band pins.
     - serious
     - Next version.
     - Not covered in this version.
   * - D8
     - The datasheet's 256 MHz point is wrong.
     - serious
     - Next version. The stale VC and READY figures were taken out of the datasheet, which gives the VC that bench macro finds at each corner.
     - Not covered in this version.
   * - D9
     - The sequencer is timed at 320 MHz, but the ring clocks it faster within the port ranges.
     - serious
     - Next version.
     - Not covered in this version.
   * - D10
     - The reset test prints wake failures and sleep pulses that no row judges.
     - minor
     - Both are judged: bench seq prints reset_wake_failures and reset_sleep_pulses_max.
     - Rows seq_wake (at most 0) and seq_sleep_pulses (at most 1) of ``signoff/tileclock.toml``. In the CI run of this version: 0 and 1.
   * - D11
     - The mirror comment and a failure note give stale figures.
     - minor
     - The well drive replaced the mirror and its comment; the comments of ip/tileclock_bias.spice give the drive's figures, and doc/failures/ss-cold-noise-start.md gives the cell's cross-coupled ratio of 0.70. The model's supply figure follows with D7.
     - Reading of the comments and notes named here against the CI run of this version; the model's supply figure is not covered in this version.
   * - D12
     - The datasheet claimed a band chosen once per part, no power-up runt in any latch state, and set-well settling on the drawn ring.
     - minor
     - Each now says what holds.
     - No bench; the documents alone changed.
