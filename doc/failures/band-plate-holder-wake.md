# Off band plates held at VDD slowed the wake

## Failure

With every off bottom plate held at VDD by its long pfet_01v8, a wake in band 0 at VC 0.2 V and tt took 42.7 ns to settle within 2% (bench macro, limit 40 ns). The ring started near 467 MHz and crept down to 410 MHz with a time constant of about 20 ns, long after VC had recovered from the wake step (15 ns).

## Cause

In sleep the footer is off, the diode loads carry no current and every stage node floats up to about 1.78 V. At wake the nodes fall by about 0.9 V to the running common mode, and the off plates fall with them through the MIM capacitors, to about 1.17 V. They then recover towards VDD through the 135 to 180 kOhm holders, which takes about 20 ns. Near VDD the plate's share of the node swing (about 0.35 V) lifts it above VDD, so the holder's drain junction is forward-biased at each peak and the off capacitor is partly back on the node. The ring frequency follows the plate voltage. A probe deck with the ring alone at tt, saving VC, the node common mode and two bottom plates, showed the plates averaging 1.17 V at 5 ns and 1.68 V at 60 ns, with peaks at 2.15 V.

## Fix

Each holder now connects its bottom plate to its own stage node instead of to VDD, with the gate on the band bit as before (W 0.42 um, L 4 um). An off plate then sits at the node's common mode, in sleep and in use, so the MIM capacitor holds no charge that a wake has to move, and the plate swings between 0.32 and 1.47 V at tt, inside the rails. In the same run the wake settled in 36.5 ns.

## Runs

build/scratch/wake.sp through signoff sim at tt, before and after, and bench macro at tt.
