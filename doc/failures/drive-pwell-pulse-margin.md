# The p-well follower either runs out of current for 1 pC at ss_cold or loses its phase margin

## Failure

The p-well follower of the well drive is a flipped voltage follower whose shunt mirrors a diode on the follower's drain node with a gain K. At ss_cold, where the p-well runs 0.58 V forward and leaves 70 mV to the limit, 100 uA for 10 ns into the p-well gave:

| Follower | 1 pC peak (V) | Phase margin at ss_cold (deg) |
|---|---|---|
| K 4, 15 uA feed, ideal input, on 1.35 pF alone | 0.748 | |
| K 8, 13 uA feed | 0.670 | |
| K 16, 14 uA feed | 0.653 | |
| K 16, 18 uA feed, 24 x 24 um on the drive node | 0.616 | 32.0 |
| K 12, 18 uA feed, 30 x 30 um on the drive node | 0.630 | 43.3 |
| K 8, 18 uA feed, 24 x 24 um | 0.646 | 49.9 |
| K 10, 18 uA feed, 32 x 32 um | 0.631 | 50.9 |
| the same, set loop sized for matching (as built) | 0.642 | 50.8 |

## Cause

The shunt can sink at most K times the feed current, and the first two stayed near 100 uA, so the rest of the pulse charged the well. A larger K moves the pole of the diode node down: that node carries only the feed divided by K + 1 (about 1 uA at ss_cold) into the shunt's gate and the drain of the 69 um follower, while the loop's unity-gain frequency is set by K + 1 times the follower's transconductance over the capacitance on the drive node.

## Fix

The feed is 2.2 / 1 um (18 uA at ss_cold), K is 10, and the drive node carries 32 x 32 um of MIM capacitance, which lowers the unity-gain frequency and holds the first part of a pulse. The set loop sized for matching (drive-pwell-mismatch.md) raised the p-well at ss_cold from 0.585 to 0.591 V, which leaves 8 mV to the limit after 1 pC. Bench biasloop gives 50.8 deg at ss_cold, 79.3 at tt and 77.9 at ff_cold; at the hot corners the p-well rests on VSS through the shunt and the loop gain stays under 0 dB.

## Runs

`signoff sim signoff/tileclock.toml inject --corner ss_cold --schematic` and `signoff sim signoff/tileclock.toml biasloop --corner ss_cold --schematic` for each row (build/try/inj_p3_ssc, inj_p3b_ssc, inj_p3c_ssc, inj_k12_ssc, inj_k8_ssc, inj_k10_ssc, final_inject_ss_cold and build/try/bl_ss_cold, final_biasloop_ss_cold); the first row is a scratch deck of the follower on a capacitor (build/try/fvfp_m1).
