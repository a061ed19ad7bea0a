# The EN fall sweep missed the gate latch behind the routed clock tree

## Failure

Bench en_fall at tt with the routed sequencer (build/flow/tileclock_seq.spice) reported 0 partial pulses, but its log showed no step in either window where the next pulse starts or stops passing. With the synthesized netlist the clk fall window had one such step, which the bench then halved down to 0.16 ps.

## Cause

The sweep was centred on the clk edge at the sequencer's pin and spans 0.15 ns on either side. In the routed netlist the clock reaches the clock gate through two clkbuf_4 and the gate latch through three, 262 ps (rise) and 373 ps (fall) after the source edge at tt, so the instant at which the gate latch closes lay outside the sweep. The bench passed without testing the race it is there for.

## Fix

The bench finds the clock pin of the dlclkp onto clk_gated and of the dlxtp onto gate_high in the netlist, and times the sweep at those pins: the clk rise at the clock gate, the clk fall at the gate latch. The rerun at tt found the step in the fall window again, over 68 cases, with 0 runts and 0 partial pulses.

## Runs

signoff sim signoff/tileclock.toml en_fall --corner tt, before and after the change.
