.subckt tileclock_buf IN OUT VDD VSS

* four inverters into 0.5 pF
* Every PMOS is at l=0.18, because at ff, 1.98 V and 125 C a pfet_01v8 leaks
* about 150 nA/um at l=0.15 and under 2 nA/um at l=0.18, and stages 2 and 4 hold
* theirs off across the full supply in sleep. Stages 1 and 3 follow, so that all
* four stages drift alike over the corners.
* 1.4/0.5 um: light load on the clock gate output, l=0.18 to track stage 2
xs1p n1 IN VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=0.18 ad=0.406 as=0.406 pd=3.38 ps=3.38
xs1n n1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 7/1.2 um: l=0.18, off in sleep
xs2p n2 n1 VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.18 ad=2.03 as=2.03 pd=14.58 ps=14.58
xs2n n2 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
* 9.5/2.3 um: light load on stage 2, so stages 1 and 3 offset the drift of 2 and 4
xs3p n3 n2 VDD VDD sky130_fd_pr__pfet_01v8 w=9.5 l=0.18 ad=2.755 as=2.755 pd=19.58 ps=19.58
xs3n n3 n2 VSS VSS sky130_fd_pr__nfet_01v8 w=2.3 l=0.15 ad=0.667 as=0.667 pd=5.18 ps=5.18
* 48/14 um: 0.5 pF edges of 0.1 to 0.26 ns, l=0.18 pull-up off in sleep
xs4p OUT n3 VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=0.18 ad=13.92 as=13.92 pd=96.58 ps=96.58
xs4n OUT n3 VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58

* wire estimates
cw1 IN VSS 1f
cw2 n1 VSS 1f
cw3 n2 VSS 2f
cw4 n3 VSS 4f
cw5 OUT VSS 6f
.ends
