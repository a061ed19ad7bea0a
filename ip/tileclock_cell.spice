.subckt tileclock_cell INP INN AUXP AUXN OUTP OUTN VC FOOT VDD VSS

* main pair
xm1 OUTN INP FOOT VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 OUTP INN FOOT VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* auxiliary pair
xm5 OUTN AUXP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm10 OUTP AUXN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* diode loads
xm6 OUTN OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm9 OUTP OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* cross-coupled loads
xm7 OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm8 OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* varactors
xm3 OUTN VC OUTN OUTN sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 OUTP VC OUTP OUTP sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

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
