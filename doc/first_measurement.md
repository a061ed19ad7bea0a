# First measurement of the delay cell

The tileclock_cell stack holds a diode-connected pfet_01v8 load over an nfet_01v8 main device, and its output common mode sits one PMOS Vgs below VDD. The main pair's gates sit at the same common mode, so the stack runs only while VDD exceeds the two thresholds. Before sizing, the balanced operating point was taken at ss_cold and tt, and the C-V curve of one varactor was taken with its well held at the output common mode of ss_cold and of ff_hot. The same benches were then run on the sized cell.

## Operating point at balance

benches/cellop.sp ties each input to the opposite output, so the cell rests at its crossing point. VC is 0.8 V through 10 kOhm, and the footer is one third of the ring footer. The first cut is the unsized cell (main pair 4/0.15, loads 3 and 2 um at l 0.15), and the sized cell is the one in ip/tileclock_cell.spice. Currents are per device except the last row. All figures are from benches/cellop.sp at the named corner.

| Figure | first cut, ss_cold | first cut, tt | sized, ss_cold | sized, tt | sized, ff_hot |
|---|---|---|---|---|---|
| Output common mode (V) | 0.726 | 0.862 | 0.735 | 0.866 | 1.035 |
| Main pair Vgs (V) | 0.724 | 0.831 | 0.734 | 0.853 | 0.982 |
| Main pair Vds (V) | 0.724 | 0.830 | 0.734 | 0.852 | 0.979 |
| Main pair Vth (V) | 0.793 | 0.722 | 0.752 | 0.683 | 0.598 |
| Main pair Vdsat (V) | 0.039 | 0.111 | 0.049 | 0.151 | 0.285 |
| Main pair Vgs - Vth (V) | -0.069 | 0.109 | -0.018 | 0.171 | 0.384 |
| Main device current (uA) | 4.7 | 93.9 | 2.5 | 38.2 | 116.2 |
| Diode load Vsg = Vsd (V) | 0.894 | 0.935 | 0.885 | 0.930 | 0.932 |
| Diode load abs(Vth) (V) | 0.898 | 0.670 | 0.848 | 0.630 | 0.323 |
| Diode load abs(Vdsat) (V) | 0.065 | 0.250 | 0.088 | 0.291 | 0.526 |
| Diode load Vsg - abs(Vth) (V) | -0.004 | 0.265 | 0.037 | 0.300 | 0.610 |
| Diode load current (uA) | 1.8 | 39.3 | 1.3 | 19.0 | 57.2 |
| VDD - Vth,n - abs(Vth,p) (V) | -0.071 | 0.408 | 0.020 | 0.487 | 1.059 |
| Cell current (uA) | 9.4 | 187.8 | 5.0 | 76.4 | 232.3 |

At ss_cold the first cut has a negative threshold sum margin (-0.071 V). Both the main pair and the diode load sit below threshold, and the cell draws 9.4 uA against 188 uA at tt. This is the headroom risk of the stack, and it decides three sizes. The main pair uses l 0.25, whose threshold at ss_cold is about 50 mV below that of l 0.15. The PMOS loads use fingers near 1 um wide, the pfet bin with the lowest abs(Vth) (0.85 V at ss_cold against 0.91 V for a 4 um finger). The footer drop is kept under 25 mV at ss_cold. The sized cell then has 0.020 V of margin and still runs in weak inversion at ss_cold, so the ring there reaches only 0.43 of its tt frequency (see the frequency table below). At ff_hot the same stack puts the common mode at 1.035 V.

## Varactor C-V

benches/cv.sp biases one cell at balance, reads its common mode and holds a separate pfet_01v8 (w 6.2 um, l 4 um, the sized varactor) with its well at that voltage. The gate is on VC, and C is the imaginary part of the gate current at 10 MHz. Two connections are compared: source and drain on the node with the well, and source and drain on VSS. The common mode is 0.735 V at ss_cold and 1.035 V at ff_hot. Values are in fF.

| VC (V) | ss_cold, S/D on node | ss_cold, S/D on VSS | ff_hot, S/D on node | ff_hot, S/D on VSS |
|---|---|---|---|---|
| 0.2 | 45.1 | 44.4 | 110.1 | 32.8 |
| 0.3 | 48.7 | 48.5 | 89.4 | 34.3 |
| 0.4 | 54.0 | 53.9 | 72.0 | 35.9 |
| 0.5 | 61.8 | 61.8 | 59.9 | 37.9 |
| 0.6 | 74.6 | 74.7 | 53.1 | 40.3 |
| 0.7 | 100.6 | 100.8 | 50.5 | 43.3 |
| 0.8 | 158.7 | 158.9 | 51.0 | 47.0 |
| 0.9 | 170.2 | 170.2 | 54.1 | 51.9 |
| 1.0 | 176.3 | 176.3 | 59.9 | 58.6 |
| 1.1 | 181.8 | 181.8 | 69.3 | 68.7 |
| 1.2 | 186.6 | 186.6 | 85.2 | 84.9 |
| 1.3 | 190.8 | 190.8 | 112.0 | 112.0 |
| 1.4 | 194.4 | 194.4 | 146.3 | 146.4 |

The capacitance rises with VC, so the ring frequency falls as VC rises. A phase detector driving VC must use that sign.

With source and drain on the node, the curve is monotonic at ss_cold but not at ff_hot. There the low end of VC inverts the surface, the node supplies the holes, and C climbs back to 110 fF at VC 0.2 V. In the ring this gave a band-0 tuning ratio of only 1.26 at ff_hot (doc/failures/varactor-inversion-branch.md). With source and drain on VSS, no inversion layer can form while the gate is above 0 V. The curve is then monotonic at every corner, and the varactor is connected that way. The well stays on the stage node, so no well sits on VC.

The largest gate capacitance is 194.4 fF at VC 1.4 V and ss_cold. Six varactors and 11 fF of VC wiring give 10 kOhm x C = 11.8 ns at ss_cold, 11.2 ns at tt and 8.9 ns at ff_hot (tau_vc_ns), against the 12 ns bound.

## Ring frequency

benches/ring.sp measures the ring with the stage-3 D2S load copy, VC through 10 kOhm and VDD through 1 Ohm. Each figure is the mean of three periods of S3P - S3N after 50 ns (120 ns at the 1.62 V corners). Frequencies are in MHz.

| Corner | Band 0, VC 0.2 / 0.8 / 1.4 | Band 1 | Band 2 | Band 3 | Covering band | Margin |
|---|---|---|---|---|---|---|
| tt | 406.3 / 260.0 / 161.2 | 284.8 / 203.0 / 137.2 | 205.8 / 158.8 / 115.4 | 168.4 / 135.3 / 102.5 | 0 | 26.0% |
| ss_cold | 175.6 / 101.5 / 70.8 | 117.5 / 78.4 / 58.9 | 84.3 / 61.8 / 49.1 | 67.8 / 52.3 / 42.9 | none | -40.3% |
| ss_hot | 294.9 / 205.6 / 120.6 | 196.9 / 152.0 / 99.5 | 139.6 / 115.2 / 82.1 | 112.2 / 95.8 / 71.7 | 0 | 0.3% |
| ff_cold | 606.5 / 371.3 / 242.2 | 451.9 / 304.4 / 212.0 | 335.7 / 245.4 / 181.7 | 280.4 / 213.8 / 163.8 | 2 | 14.2% |
| ff_hot | 753.3 / 594.2 / 337.3 | 563.5 / 469.2 / 288.7 | 412.8 / 359.6 / 241.5 | 342.9 / 305.1 / 215.0 | 3 | 1.4% |

The margin is that of the covering band at its nearer edge, min(f(VC 0.2)/294 - 1, 1 - f(VC 1.4)/218). Frequency falls monotonically with VC in every band at every corner at the three points measured. At tt the ring draws 0.64 mA at 260 MHz (band 0, VC 0.8 V), and 256 MHz falls in band 0 near VC 0.85 V.

Band 0 tunes by 2.52 at tt (2.48 ss_cold, 2.44 ss_hot, 2.50 ff_cold, 2.23 ff_hot), taken as f(VC 0.2)/f(VC 1.4). The band-0 and band-1 frequencies at VC 0.2 V give the node capacitance in units of C_u, and the tiling rule C_u <= (218 C_max - 294 C_min)/446 then allows 1.34 C_u at tt, 1.12 at ss_cold, 1.08 at ss_hot, 1.65 at ff_cold and 1.28 at ff_hot. The unit capacitor (4.75 um square, 48 fF) was taken from the ss_hot limit of the previous sizing (0.99 of a 50 fF unit) with 3% margin, and it now meets the rule with at least 5% margin at every corner.

No band covers ss_cold, because the corner spread from ss_cold to ff_hot (4.3) exceeds what four bands with this R0 can span (doc/failures/ss-cold-band-coverage.md).

The table was taken with the off band plates held at VDD. They are now held at their own stage node (doc/failures/band-plate-holder-wake.md), which moves the frequencies by about 1%. The band table of the trim bench in each signoff run gives the present figures.
