# The sequencer testbench lost the power-up pulse

## Failure

The first run of bench seq at tt gave failures = 1 in both the RTL and the gate-netlist set, each from the same check: "CLK passes every clk_int pulse from READY on (power-up) at 1.926 ns". The reset test passed.

## Cause

The fault was in the testbench, not in the sequencer. seq_tb.sv powers up with the three latches at 1, so ring_en is high with EN low and the ring runs one cycle, which passes one whole CLK pulse. EN was held unknown for the first 1 ns. The table built at tt has a wake of 0.62 ns, so clk_int rose at 0.62 ns, while EN was still unknown. The monitor of CLK rises ignores pulses while EN is unknown, but the check at the clk_int fall expected that pulse, so the two disagreed. The waveform showed a whole CLK pulse from 0.62 to 1.93 ns, equal to the clk_int high phase, and ring_en falling with clk_int.

## Fix

EN is unknown only for the 6 ps in which the latch states are forced, and then low, in seq_tb.sv and seq_reset.sv alike. The power-up pulse now comes with EN low and is judged as whole.

## Runs

`signoff sim signoff/tileclock.toml seq --corner tt` before and after the change (build/signoff/tileclock.sim.seq).
