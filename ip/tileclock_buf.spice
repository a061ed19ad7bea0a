.subckt tileclock_buf IN OUT VDD VSS

* taper of about 3 into 0.5 pF, p/n near 2.5 for equal rise and fall
* 1/0.42 um: light load on the clock gate output
xs1p n1 IN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1n n1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 3/1.2 um
xs2p n2 n1 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs2n n2 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
* 8/3.2 um
xs3p n3 n2 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs3n n3 n2 VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
* 20/8 um: 0.5 pF edges near 0.3 ns at tt, the largest sleep leaker
xs4p OUT n3 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs4n OUT n3 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* wire estimates
cw1 IN VSS 1f
cw2 n1 VSS 1f
cw3 n2 VSS 2f
cw4 n3 VSS 3f
cw5 OUT VSS 5f
.ends
