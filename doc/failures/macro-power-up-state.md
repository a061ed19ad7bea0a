# The macro could not start from its power-up state at an operating point

## Failure

Bench macro was to wake the macro from the power-up state in which the gate latch (sky130_fd_sc_hd__dlxtp_1) and its copy (dlxtn_1) are both at 1. A first version took an operating point with VDD at its full value, EN low, and .nodeset putting both latches at 1 and clk_int low. At tt the operating point came out with the gate latch at 0, its copy at 1, and ring_en, clk_int and CLK high, and in 100 ns of transient no node moved from it (stage 3 stayed at 0.866 V on both sides). The ring never ran its cycle, so ring_en never cleared with EN low.

A second version ramped VDD from 0 with EN low and no other help. The gate latch came up at 1 at tt, ss_cold and ss_hot, but at 0 at ff_cold and ff_hot, for ramps of 5, 20 and 100 ns alike. A third version drove 200 nA into the latch's storage node during the ramp. It had to start from an operating point at 0.6 or 0.9 V at the ss corners, where the ring already sits at its balanced point with the gate latch at 0, so the latches never were at 1 there.

## Cause

No operating point holds the gate latch at 1 with EN low. While clk_int is low the copy passes the 1, so ring_en is high and the ring and the D2S are enabled. At the ring's balanced point the D2S output is high, which opens the gate latch, and the latch then takes the gate enable, which EN holds at 0. The only solution with the copy at 1 is therefore the ring's balanced point with clk_int high, an exact equilibrium that a transient without noise never leaves, and the start kick acts only on a rising ring_en edge. The state with both latches at 1 exists only during a power-up.

During a ramp the latch settles at about 1.0 to 1.5 V of supply, from the charge that its own devices move, and the corner decides which way. In silicon mismatch, noise and the wiring around the cell decide it, and the corner runs hold none of them.

## Fix

The power-up starts from a discharged chip: every node at 0 V (tran with uic, no operating point), VDD, VC and the band pins ramping together in 20 ns, EN low. A 2 fF capacitor from the gate latch's storage node (a_560_47#) to VDD stands for a wiring asymmetry that favours 1. It moves no charge once VDD is flat. With the ring on the extracted core and band 1 at VC 0.8 V, the latch came up at 1 at tt, ff_cold and ff_hot with 0.5, 1 and 2 fF, and at 0 at both ff corners with 0.2 fF or none. At tt with 2 fF it reached 1 at 11.5 ns (VDD 1.04 V), the copy followed, ring_en rose, the first clk_int rise cleared the latch and passed one CLK pulse of 6.4 ns, and ring_en fell with clk_int at 22 ns.

The bench fails if ring_en never rises after the ramp, or if ring_en, clk_int or CLK is still high 500 ns after it. EN then rises 20 ns after the ring has stopped, and CLK is judged for runts over that whole record against the supply at each instant, from its last low level before the end of the ramp.

The start from 0 V needs every device of the core to have a solution at zero bias. With the first well bias it had none at the ss corners (doc/failures/bias-ss-zero-supply.md). With that fixed, the power-up ran at all five corners. The ring ran with EN low until 16 to 26 ns from the start of the ramp and passed one whole CLK pulse, and no run had a runt.

## Runs

Experiment decks of the whole macro in signoff sim at all five corners (operating point with .nodeset at full supply and at 0.5 to 1.2 V, ramps of 5, 20 and 100 ns) on the ring before its well bias. On the extracted ring with its well bias: a power-up deck of the whole macro through signoff sim (build/seqruns/exp/cap_0, cap_0.2f, cap_0.5f, cap_1f and p_tt), and bench macro at all five corners (build/seqruns/macro_tt, macro_ff, macro_ss2, macro_final_a, macro_final_b).
