.subckt tileclock_cell INP INN AUXP AUXN OUTP OUTN VC FOOT VDD VSS

* main pair
xm1 OUTN INP FOOT VSS sky130_fd_pr__nfet_01v8 w=2.3 l=0.25 ad=0.667 as=0.667 pd=5.18 ps=5.18
xm2 OUTP INN FOOT VSS sky130_fd_pr__nfet_01v8 w=2.3 l=0.25 ad=0.667 as=0.667 pd=5.18 ps=5.18

* auxiliary pair
xm5 OUTN AUXP VDD VDD sky130_fd_pr__pfet_01v8 w=0.58 l=0.15 ad=0.1682 as=0.1682 pd=1.74 ps=1.74
xm10 OUTP AUXN VDD VDD sky130_fd_pr__pfet_01v8 w=0.58 l=0.15 ad=0.1682 as=0.1682 pd=1.74 ps=1.74

* diode loads
xm6 OUTN OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=1.34 l=0.15 nf=2 ad=0.3886 as=0.3886 pd=3.26 ps=3.26
xm9 OUTP OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=1.34 l=0.15 nf=2 ad=0.3886 as=0.3886 pd=3.26 ps=3.26

* cross-coupled loads
xm7 OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=0.79 l=0.15 ad=0.2291 as=0.2291 pd=2.16 ps=2.16
xm8 OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=0.79 l=0.15 ad=0.2291 as=0.2291 pd=2.16 ps=2.16

* varactors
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
