.subckt tileclock_band OUTP OUTN BAND0 BAND1 VDD VSS

* unit capacitors
* 6.1: about 78 fF, band 3 holds 218 to 294 MHz at ff_hot and ff_cold with about 4% at each end
xcup OUTP BOTUP sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1
xcun OUTN BOTUN sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1
* 1.5: ron far below 1/(omega c_u), small drain junction left on an off plate
xsup BOTUP BAND0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsun BOTUN BAND0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* An off plate is held at its own node's common mode, not at VDD, so its swing
* stays inside the rails and the capacitor has no charge to lose at wake.
* l 4: far over 10/(omega c_u) at 218 MHz with the gate only a node level below the source
xhup BOTUP BAND0 OUTP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhun BOTUN BAND0 OUTN VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* double capacitors
* 8.63: twice the unit area
xcdp OUTP BOTDP sky130_fd_pr__cap_mim_m3_1 w=8.63 l=8.63
xcdn OUTN BOTDN sky130_fd_pr__cap_mim_m3_1 w=8.63 l=8.63
* 3: twice the unit switch
xsdp BOTDP BAND1 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsdn BOTDN BAND1 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* l 4: as the unit holder
xhdp BOTDP BAND1 OUTP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhdn BOTDN BAND1 OUTN VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
