# EN falling ahead of a clk rise put a glitch on clk_gated

## Failure

With ring_en = EN | clk_int | a copy of the clock gate's latch, a sweep of the EN fall in 10 ps steps before a clk rise (tt, the sequencer's gate netlist driven by a 256 MHz clock) gave no pulse at 0.29 ns, a whole pulse from 0.27 ns, and at 0.28 ns a pulse on clk_gated that reached only 0.84 V for about 0.1 ns.

## Cause

EN resets the gate-enable register asynchronously, and its output drove the GATE pin of sky130_fd_sc_hd__dlclkp_1 directly. An EN fall about 0.28 ns ahead of a rising edge moved GATE just as the clock gate's latch closed, and the latch was left undecided for a moment. The copy latch had no part in the glitch.

## Fix

A sky130_fd_sc_hd__dlxtp_1 latch, open while clk is high, passes the gate enable to the clock gate. GATE then changes only while the clock gate's own latch is closed, at least one latch delay after a rising edge. An EN fall in a low phase now always lets exactly one more whole pulse through, after which ring_en falls. The same sweep (0.29 to 0.21 ns in 10 ps steps) gave a whole 1.89 V pulse in every case, with ring_en falling 2.6 to 2.7 ns after EN.

## Runs

The sweep deck through signoff sim at tt, before and after the change, and bench macro at tt, which steps the EN fall over one period.
