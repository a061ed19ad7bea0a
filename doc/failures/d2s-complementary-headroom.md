# D2S complementary amplifier has no headroom at ss_cold

## Failure

The self-biased complementary amplifier of the first tileclock_d2s (an nfet_01v8 pair and a pfet_01v8 pair on INP and INN, each with its own tail, the PMOS tail behind an enable switch) did not toggle at ss, 1.62 V and -40 C. With antiphase sines at 294 MHz, 0.3 to 0.8 V peak to peak on each side, its supply current was 1 to 4 uA at every common mode from 0.55 to 1.2 V, and the amplifier output stayed inside 0.2 to 0.9 V, so clk_int never crossed half supply. Widening the PMOS pair to 6 um and its tail and switch to 8 um did not help.

## Cause

The amplifier needs VDD above Vgs,n + |Vgs,p| plus the drop of two tails. At ss_cold the two thresholds alone are near 1.7 V. The input common mode also sits one PMOS Vgs below VDD, so the PMOS pair has less than its threshold of gate drive at every corner, and the self-biasing forces the NMOS side down to the same current. At tt the first cut drew only 20 uA and its duty cycle moved from 44 to 51% over common mode and swing.

## Fix

tileclock_d2s is now an nfet_01v8 pair with a pfet_01v8 mirror load. Its main tail is gated by the mirror node (self-biased), and a 0.6 um tail gated by RING_EN keeps the pair running at ss_cold, where the mirror node is too low to turn the main tail on. Sleep clamps pull both mirror nodes high, never low. A low clamp draws current through the input pair, whose gates stay at the held ring common mode (45 to 133 uA at tt in the first try). The second output stage is a NOR with the inverted enable, so OUT parks low. Its enable PMOS is at L = 0.18 um, because at the minimum length it is the largest sleep leaker of the block at ff_hot (0.54 uA in total before the change).

## Runs

A D2S-only deck with the same stimulus as benches/d2s.sp (294 MHz, common mode 0.55 to 1.2 V) at ss_cold, tt and ff_hot, then benches/d2s.sp at all five corners.
