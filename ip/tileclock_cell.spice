.subckt tileclock_cell INP INN AUXP AUXN OUTP OUTN VC FOOT VDD VSS

* main pair
xm1 OUTN INP FOOT VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.25 ad=0.812 as=0.812 pd=6.18 ps=6.18
xm2 OUTP INN FOOT VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.25 ad=0.812 as=0.812 pd=6.18 ps=6.18

* auxiliary pair
xm5 OUTN AUXP VDD VDD sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
xm10 OUTP AUXN VDD VDD sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78

* diode loads
xm6 OUTN OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=2 ad=0.696 as=0.696 pd=5.38 ps=5.38
xm9 OUTP OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=2 ad=0.696 as=0.696 pd=5.38 ps=5.38

* cross-coupled loads
xm7 OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=1.65 l=0.15 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
xm8 OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=1.65 l=0.15 ad=0.4785 as=0.4785 pd=3.88 ps=3.88

* varactors
xm3 OUTN VC OUTN OUTN sky130_fd_pr__pfet_01v8 w=6.2 l=4 ad=1.798 as=1.798 pd=12.98 ps=12.98
xm4 OUTP VC OUTP OUTP sky130_fd_pr__pfet_01v8 w=6.2 l=4 ad=1.798 as=1.798 pd=12.98 ps=12.98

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
