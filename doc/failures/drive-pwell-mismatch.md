# The p-well spreads by 35 mV over 20 samples at ss_cold

## Failure

With the well drive as first built, bench wellbias over the 20 fixed-seed mismatch samples at ss_cold gave a running p-well bias of 0.520 to 0.637 V (sigma 35 mV) and a largest bias of 0.655 V at wake in sample 10, over the 0.65 V of row bias_mismatch_ss_cold. The n-well held 0.602 to 0.603 V.

## Cause

The set loop, kept from the former generator, compares a replica of the load over the main device against the source chain, and senses the p-well only through the replica's body. A threshold offset in the replica's load or main device, or between the main device and the mirror, is therefore worth several times as much on the set well, and these were minimum devices (0.42 / 0.15, 0.42 / 0.25 and 1.5 / 0.25 um). The n-well clamp, 600 um wide, adds under a millivolt.

## Fix

The replica's load is 0.84 / 0.3 um, its main device 0.84 / 0.5 um and the mirror 1.8 / 0.5 um, each twice the former size in W and in L, so the set loop's densities stay and only the threshold spread halves; the level clamp and the reference diode of the set follower's bias grew in the same way. The mirror then sets the profile again (0.114 V at tt, 0.296 V at ff_cold in an operating point of the running ring). The operating point over 20 samples at ss_cold spreads the p-well by 5.2 mV (0.569 to 0.589 V), against 49.6 mV before, and bench wellbias over the same samples gives a running p-well of 0.566 to 0.598 V (sigma 7 mV) and a largest bias of 0.604 to 0.618 V.

At tt the same 20 samples still spread the p-well from 0.001 to 0.306 V (sigma 79 mV), because there the loop gain is under one and the p-well is set by the balance of the source chain against the mirror. The n-well, which decides the row there, stays within 0.452 to 0.454 V.

## Runs

Operating points of the running ring over 20 samples at ss_cold before and after, `signoff sim build/try/scratch/scratch.toml eval --corner ss_cold --schematic --samples 20` (build/try/mc_eval_ssc, build/try/em_mc), and `signoff sim signoff/tileclock.toml wellbias --corner ss_cold|tt --schematic --samples 20` before and after (the later runs in build/try/final_wb_mc_ss_cold and final_wb_mc_tt).
