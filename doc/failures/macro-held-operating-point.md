# The held operating point fell back to the ring's balanced point at ff_cold

## Failure

With the .ic on clk_int and the gate latch removed, bench macro took its held start from .nodeset on clk_int, ring_en and the gate latch's two storage nodes. At tt the wake matched the earlier bench. At ff_cold the bench stopped with "the ring is not held when EN rises at 19.9 ns": ring_en, clk_int and CLK were high from the start, and the first clk_int fall came at 37 ns.

## Cause

At ff_cold the first Newton iterations from the .nodeset values did not converge, and ngspice went on with dynamic gmin stepping, which reached the other operating point with EN low, the ring's balanced point with clk_int high, as in the note "The whole-macro bench started from the ring's balanced point". Four nodes out of about 400 were too weak a start.

## Fix

The power-up run ends with a second short transient that saves every node, and the held start sets .nodeset on every node at its value there. The operating point then converges directly at every corner to the held state that the power-up leads to, with the wells at their settled bias. At ff_cold the wake from it gave READY at 66.1 ns and 255.9 MHz, against 66.0 ns for the wake that follows the power-up itself.

## Runs

Bench macro at tt and ff_cold in signoff sim, before and after, on the ring before its well bias.
