.subckt tileclock_cell INP INN AUXP AUXN OUTP OUTN VC FOOT VNW VPW VDD VSS

* main pair
* l 0.25 for 50 mV less vth in the ss_cold stack; w 1.95 with the other widths sets the speed
xm1 OUTN INP FOOT VPW sky130_fd_pr__nfet_01v8 w=1.95 l=0.25 ad=0.5655 as=0.5655 pd=4.48 ps=4.48
xm2 OUTP INN FOOT VPW sky130_fd_pr__nfet_01v8 w=1.95 l=0.25 ad=0.5655 as=0.5655 pd=4.48 ps=4.48

* auxiliary pair
* 0.83, 0.73 of the diode load: the two-back path lifts the slow corners more than the fast ones;
* at 0.82 of the diode load ss_cold fell into the common-mode mode in the heavy bands
xm5 OUTN AUXP VDD VNW sky130_fd_pr__pfet_01v8 w=0.83 l=0.15 ad=0.2407 as=0.2407 pd=2.24 ps=2.24
xm10 OUTP AUXN VDD VNW sky130_fd_pr__pfet_01v8 w=0.83 l=0.15 ad=0.2407 as=0.2407 pd=2.24 ps=2.24

* diode loads
* two fingers: narrow pfet bin with the lowest |vth|, for ss_cold headroom
xm6 OUTN OUTN VDD VNW sky130_fd_pr__pfet_01v8 w=1.14 l=0.15 nf=2 ad=0.3306 as=0.3306 pd=2.86 ps=2.86
xm9 OUTP OUTP VDD VNW sky130_fd_pr__pfet_01v8 w=1.14 l=0.15 nf=2 ad=0.3306 as=0.3306 pd=2.86 ps=2.86

* cross-coupled loads
* 0.59 of the diode load: a smaller swing tunes further, below 0.5 ss_cold runs in common mode
xm7 OUTN OUTP VDD VNW sky130_fd_pr__pfet_01v8 w=0.67 l=0.15 ad=0.1943 as=0.1943 pd=1.92 ps=1.92
xm8 OUTP OUTN VDD VNW sky130_fd_pr__pfet_01v8 w=0.67 l=0.15 ad=0.1943 as=0.1943 pd=1.92 ps=1.92

* varactors
* 6.2 x 4: six of them hold 1.17 pf on vc at ss_cold, 11.8 ns with 10 kohm
* source and drain on vss, not on the node: the node-fed inversion branch made f non-monotonic at ff_hot
xm3 VSS VC VSS OUTN sky130_fd_pr__pfet_01v8 w=6.2 l=4 ad=1.798 as=1.798 pd=12.98 ps=12.98
xm4 VSS VC VSS OUTP sky130_fd_pr__pfet_01v8 w=6.2 l=4 ad=1.798 as=1.798 pd=12.98 ps=12.98
.ends
