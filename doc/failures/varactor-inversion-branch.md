# Varactor inversion branch at ff_hot

## Failure

With source, drain and well of the pfet_01v8 varactor on the stage node, the ring hardly tuned at ff, 1.98 V and 125 C. In band 0 it ran at 576 MHz with VC at 0.2 V and 457 MHz at 1.4 V, a ratio of 1.26, while the same cell gave 2.2 at tt. The C-V sweep of one device (w 6.2 um, l 4 um) at the ff_hot output common mode of the sized cell (1.035 V) shows why: 110 fF at VC 0.2 V, a minimum of 50 fF near 0.7 V and 146 fF at 1.4 V, so frequency is not monotonic in VC there.

## Cause

The output common mode is one PMOS Vgs below VDD. At ff_hot that is about 1.05 V, and the pfet threshold is small, so with VC at the low end the gate is far enough below the node to invert the surface. Source and drain on the node supply the holes at once, and the device returns to its full oxide capacitance. The low end of the C-V curve then rises again instead of staying in depletion. A longer channel does not move the threshold enough to help.

## Fix

Source and drain of the varactors now go to VSS, while the well stays on the stage node and the gate on VC, so no well sits on VC. The p+ regions at 0 V cannot feed an inversion layer while the gate is at 0.2 V or above, and the device works between depletion and accumulation only. The same device at the same common mode then gives 33 fF at 0.2 V rising to 146 fF at 1.4 V, monotonic, and band 0 at ff_hot tunes by 2.2. Their junctions to the well are reverse-biased by the node voltage and count in the fixed node capacitance.

## Runs

benches/cv.sp (figures cvnode_vc against cv_vc) at ff_hot, tt and ss_cold, and band 0 at VC 0.2 and 1.4 V in the ring at ff_hot, in build/signoff/ring1.sim.cv and the scratch decks of build/ring1.
