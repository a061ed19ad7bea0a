.subckt tileclock_cell INP INN AUXP AUXN OUTP OUTN VC FOOT VNW VPW VDD VSS

* main pair
* l 0.25 for 50 mV less vth in the ss_cold stack; 4.9 um in two fingers, wide against the loads, sets the speed and
* pulls the common mode down so that VC 1.4 V reaches accumulation at ff_hot
xm1 OUTN INP FOOT VPW sky130_fd_pr__nfet_01v8 w=2.45 l=0.25 m=2 mult=2 ad=0.7105 as=0.7105 pd=5.48 ps=5.48
xm2 OUTP INN FOOT VPW sky130_fd_pr__nfet_01v8 w=2.45 l=0.25 m=2 mult=2 ad=0.7105 as=0.7105 pd=5.48 ps=5.48

* auxiliary pair
* 0.88 of the diode load: the two-back path lifts the slow corners more than the fast ones;
* with the first main pair (1.95) ss_cold fell into the common-mode mode at 0.82 in the heavy bands
xm5 OUTN AUXP VDD VNW sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm10 OUTP AUXN VDD VNW sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* diode loads
* two fingers: narrow pfet bin with the lowest |vth|, for ss_cold headroom
xm6 OUTN OUTN VDD VNW sky130_fd_pr__pfet_01v8 w=0.57 l=0.15 m=2 mult=2 ad=0.1653 as=0.1653 pd=1.72 ps=1.72
xm9 OUTP OUTP VDD VNW sky130_fd_pr__pfet_01v8 w=0.57 l=0.15 m=2 mult=2 ad=0.1653 as=0.1653 pd=1.72 ps=1.72

* cross-coupled loads
* 0.70 of the diode load: a smaller swing tunes further, below 0.5 ss_cold runs in common mode
xm7 OUTN OUTP VDD VNW sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xm8 OUTP OUTN VDD VNW sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18

* varactors
* 7.44 x 4: the band-0 ratio at ff_hot; six of them hold about 1.4 pf on vc at ss_cold, 14 ns with 10 kohm
* source and drain on vss, not on the node: the node-fed inversion branch made f non-monotonic at ff_hot
xm3 VSS VC VSS OUTN sky130_fd_pr__pfet_01v8 w=7.44 l=4 ad=2.1576 as=2.1576 pd=15.46 ps=15.46
xm4 VSS VC VSS OUTP sky130_fd_pr__pfet_01v8 w=7.44 l=4 ad=2.1576 as=2.1576 pd=15.46 ps=15.46
.ends
