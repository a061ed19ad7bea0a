.subckt tileclock_buf IN OUT VDD VSS

* taper of about 3 into 0.5 pF
* The PMOS devices that are off in sleep (IN low, OUT low) are hvt, because a
* standard-vt 20 um final PMOS alone leaks about 4 uA at ff, 1.98 V, 125 C.
* 1.2/0.5 um: light load on the clock gate output
xs1p n1 IN VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xs1n n1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 7/1.2 um, hvt pull-up
xs2p n2 n1 VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.18 ad=2.03 as=2.03 pd=14.58 ps=14.58
xs2n n2 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
* 14/4 um
xs3p n3 n2 VDD VDD sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
xs3n n3 n2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 52 um hvt / 10 um: 0.5 pF edges near 0.2 ns, rise and fall within 30 ps from ss_cold to ff_hot
xs4p OUT n3 VDD VDD sky130_fd_pr__pfet_01v8 w=52 l=0.18 ad=15.08 as=15.08 pd=104.58 ps=104.58
xs4n OUT n3 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* wire estimates
cw1 IN VSS 1f
cw2 n1 VSS 1f
cw3 n2 VSS 2f
cw4 n3 VSS 4f
cw5 OUT VSS 6f
.ends
