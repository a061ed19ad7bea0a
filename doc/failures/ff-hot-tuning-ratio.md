# The band-0 tuning ratio collapses at ff_hot

## Failure

With every device of the cell at 1.5 times its width, bench coverage on the completed extraction put band 0 at ff_hot between 390.7 and 682.1 MHz, a ratio of 1.75, against 1.97 at ss_cold. Band 3 then ran from 261.2 to 372.7 MHz, and ff_cold and ff_hot were left without a band that holds 218 to 294 MHz (margins of -10.6% and -19.8%). With a ratio of 1.75 no unit capacitor can help, because a band that reaches 211.6 MHz at VC 1.4 V then stops short of 302.8 MHz at VC 0.2 V unless band 0 tops out under about 527 MHz.

## Cause

The varactor's capacitance turns from depletion to accumulation where VC passes the stage node's common mode, and that common mode sits one p-channel Vgs below VDD. At ff_hot (1.98 V and the lowest thresholds) it is 1.08 V, against 0.71 V at ss_cold (bench cv, cell at 1.5 times). VC 1.4 V then lifts the varactor only to 133 fF at ff_hot, against 195 fF at ss_cold, while the low end stays near 32 to 45 fF. With about 100 fF of fixed capacitance on each node the ratio follows.

## Fix

The main pair is widened more than the loads (4.9 um against 1.14, 1.0 and 0.8 um of diode, auxiliary and cross-coupled load), which pulls the common mode down, and the varactor area grows by 20% (7.44 by 4 um), which raises the ratio at every corner. Band 0 at ff_hot now spans 332.6 to 654.7 MHz (ratio 1.97), and band 3 holds the window there with 3.3% of margin (ss-cold-band-coverage.md).

| Cell | ss_hot ratio | ff_hot ratio | ff_hot band-0 top (MHz) |
|---|---|---|---|
| all devices 1.5 times | 1.94 | 1.75 | 682.1 |
| main pair 2.92 um, loads as drawn | 2.06 | 1.90 | 619.3 |
| main pair 3.9 um, loads as drawn | 2.05 | 1.92 | 663.4 |
| the same, varactor l 4.8 | 2.17 | 2.02 | 620.0 |
| main pair 4.9 um, varactor 7.44 / 4, final bands | 2.10 | 1.97 | 654.7 |

## Runs

Bench cv of benches/blocks.toml at ss_cold and ff_hot in build/core/cv1. Bench coverage of signoff/tileclock_ring.toml at ss_hot and ff_hot in build/core/cov15, build/core/covP, build/core/covQ and build/core/covV, and at all five corners in build/core/cov_final.
