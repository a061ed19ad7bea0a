Design review findings
======================

The plan of tileclock was reviewed before design work by readers who had only the specification and the plan. The table keeps each finding that held, with the fix taken and the test or run that covers it. Runs named here are benches of ``signoff/tileclock.toml``. A second reading of the plan gave the cases S1 and S2.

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
     - Bench macro, with EN falling at eight points across one period and 0.3 ns ahead of a rising edge. The Icarus reset test is not built yet and is listed in signoff/pending.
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
     - The fault entry, planted once the range rows pass at every corner. Not built yet and listed in signoff/pending.
   * - R8
     - The CPU estimate of CI was low.
     - serious
     - Budgets are per bench in CPU minutes, with a whole-CI ceiling of 150 CPU minutes.
     - The CI log, which gives the CPU time of each bench after each signoff run (scripts/bench_times.tcl). The whole models configuration took 49 CPU minutes (6 min 45 s on 8 cores) in the clean-clone CI run of this version, 18.5 of them in the duty bench with its 20 samples.
   * - R9
     - The flow timed the wrong Liberty corners.
     - minor
     - Setup at both slow libraries, hold at both fast libraries, 5% derate.
     - The flow bench, not built yet and listed in signoff/pending.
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
     - Bench macro steps the EN fall over one whole period of clk_int and 0.3 ns ahead of a rising edge, and counts runts and lock-ups. benches/en_fall_sweep.sp steps it from 0.29 to 0.21 ns ahead of a rising edge in 10 ps steps on the gate netlist (make block BENCH=en_fall_sweep, outside CI).
   * - S2
     - The duty bench has no clock-tree buffers of the routed sequencer in the CLK path, whose skew adds to the 230 ps budget.
     - serious
     - Once the flow exists, the clk to clk_gated path is taken with its buffers and wire loads from the routed netlist into the duty and macro benches, inside the 230 ps budget.
     - Not built yet. Listed in signoff/pending.
