# The whole-macro bench started from the ring's balanced point

## Failure

Bench macro gave settle_ns of 53.0 ns and READY at 100 ns at ff_hot, against 20 to 37 ns at the other corners. The first clk_int edge came about 33 ns after EN rose, although the ring alone started within 5 ns at the same corner.

## Cause

The operating point before the transient was not the held state. ngspice found the ring's balanced point with the D2S output high, and clk_int high kept ring_en = EN | clk_int high with EN low. The ring then sat at its unstable balance, with no noise to leave it, and the enable edge never came, because ring_en was already high. Every corner started this way. At tt, ss_hot and ff_cold numerical noise let the ring go early, which hid it.

## Fix

The bench sets clk_int and the latch output that drives the clock gate low as initial values (.ic), and EN rises at 20 ns instead of 5 ns. The kit latches power up in any state and can still give one CLK pulse in the first few nanoseconds. The bench checks that ring_en, clk_int and CLK are low when EN rises, and counts runts only from the EN rise. At ff_hot the wake then settled in 19 to 22 ns, with READY at 66 ns.

## Runs

Bench macro at ff_hot in signoff sim, and signoff run signoff/tileclock.toml before and after.
