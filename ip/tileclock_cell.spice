.subckt tileclock_cell INP INN AUXP AUXN OUTP OUTN VC FOOT VDD VSS

* main pair
* l 0.25 for 50 mV less vth in the ss_cold stack, w sets the ring speed
xm1 OUTN INP FOOT VSS sky130_fd_pr__nfet_01v8 w=2.25 l=0.25 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
xm2 OUTP INN FOOT VSS sky130_fd_pr__nfet_01v8 w=2.25 l=0.25 ad=0.6525 as=0.6525 pd=5.08 ps=5.08

* auxiliary pair
* 0.57: about a fifth of the load current, so the common-mode ring stays dead at ss_cold
xm5 OUTN AUXP VDD VDD sky130_fd_pr__pfet_01v8 w=0.57 l=0.15 ad=0.1653 as=0.1653 pd=1.72 ps=1.72
xm10 OUTP AUXN VDD VDD sky130_fd_pr__pfet_01v8 w=0.57 l=0.15 ad=0.1653 as=0.1653 pd=1.72 ps=1.72

* diode loads
* two fingers: narrow pfet bin with the lowest |vth|, for ss_cold headroom
xm6 OUTN OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=1.31 l=0.15 nf=2 ad=0.3799 as=0.3799 pd=3.2 ps=3.2
xm9 OUTP OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=1.31 l=0.15 nf=2 ad=0.3799 as=0.3799 pd=3.2 ps=3.2

* cross-coupled loads
* 0.59 of the diode load: a smaller swing tunes further, below 0.5 ss_cold runs in common mode
xm7 OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=0.77 l=0.15 ad=0.2233 as=0.2233 pd=2.12 ps=2.12
xm8 OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=0.77 l=0.15 ad=0.2233 as=0.2233 pd=2.12 ps=2.12

* varactors
* 6.2 x 4: six of them hold 1.17 pf on vc at ss_cold, 11.8 ns with 10 kohm
* source and drain on vss, not on the node: the node-fed inversion branch made f non-monotonic at ff_hot
xm3 VSS VC VSS OUTN sky130_fd_pr__pfet_01v8 w=6.2 l=4 ad=1.798 as=1.798 pd=12.98 ps=12.98
xm4 VSS VC VSS OUTP sky130_fd_pr__pfet_01v8 w=6.2 l=4 ad=1.798 as=1.798 pd=12.98 ps=12.98

* wiring
cwoutp OUTP VSS 3f
cwoutn OUTN VSS 3f
cwinp INP VSS 1f
cwinn INN VSS 1f
cwauxp AUXP VSS 1f
cwauxn AUXN VSS 1f
cwfoot FOOT VSS 2f
cwvc VC VSS 1f
.ends
