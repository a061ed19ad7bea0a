# The macro could not start from its power-up state at an operating point

## Failure

Bench macro was to wake the macro from the power-up state in which the gate latch (sky130_fd_sc_hd__dlxtp_1) and its copy (dlxtn_1) are both at 1. A first version took an operating point with VDD at its full value, EN low, and .nodeset putting both latches at 1 and clk_int low. At tt the operating point came out with the gate latch at 0, its copy at 1, and ring_en, clk_int and CLK high, and in 100 ns of transient no node moved from it (stage 3 stayed at 0.866 V on both sides). The ring never ran its cycle, so ring_en never cleared with EN low.

A second version ramped VDD from 0 with EN low and no other help. The gate latch came up at 1 at tt, ss_cold and ss_hot, but at 0 at ff_cold and ff_hot, for ramps of 5, 20 and 100 ns alike.

## Cause

No operating point holds the gate latch at 1 with EN low. While clk_int is low the copy passes the 1, so ring_en is high and the ring and the D2S are enabled. At the ring's balanced point the D2S output is high, which opens the gate latch, and the latch then takes the gate enable, which EN holds at 0. The only solution with the copy at 1 is therefore the ring's balanced point with clk_int high, an exact equilibrium that a transient without noise never leaves, and the start kick acts only on a rising ring_en edge. Operating points at supplies of 0.6 to 1.2 V gave the same high clk_int at tt, ss_cold, ss_hot and ff_hot. Only ff_cold at 0.7 to 1.0 V had clk_int low there.

During a ramp the latch settles at about 1.3 to 1.5 V of supply, from the charge that its own devices move, and the corner decides which way. In silicon mismatch and noise decide it, and the corner runs hold no mismatch.

## Fix

The bench ramps VDD and the band pins in 20 ns with EN low, and 200 nA flows into the gate latch's storage node (a_560_47#) until the ramp ends. The current is zero once VDD is up. The ramp starts from 0 V. On the ring with its well bias, ngspice found no operating point of the whole macro at zero supply at ss_cold and ss_hot (gmin and source stepping both gave up, and the well bias generator alone failed the same way at 0, 0.1 and 0.2 V at ss_cold). There the bench starts the ramp from 0.6 V, where every corner converged. At that supply the D2S output is already high at the ring's balanced point, so the operating point has the cycle under way rather than the latches at 1 before it. With the current the latch comes up at 1 at all five corners from 0 V, ring_en rises through the copy, the first clk_int rise clears the latch and passes one CLK pulse whole, and ring_en falls with clk_int. The bench fails if ring_en never rises after the ramp, or if ring_en, clk_int or CLK is still high 500 ns after it. EN then rises 20 ns after the ring has stopped.

With the old ring in band 3 at VC 1.4 V and without the current, the cycle at ss_cold lasted from 19.7 to 114 ns, with CLK high throughout, because the ring grew slowly from near its balanced point. At the bench's own setting (the 256 MHz point of the chosen band) it ended at 22 ns at tt, 24 ns at ff_cold and 42 ns at ss_cold.

## Runs

Experiment decks of the whole macro in signoff sim at all five corners (operating point with .nodeset at full supply and at 0.5 to 1.2 V, ramps of 5, 20 and 100 ns), then bench macro at tt, ss_cold and ff_cold, all on the ring before its well bias.
