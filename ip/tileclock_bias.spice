.subckt tileclock_bias VNW VPW PWSENSE VDD VSS

* p-well pull-up
* five l 20 in series with the gate on vss: 60 to 190 nA over the corners
xsource1 src1 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsource2 src2 VSS src1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsource3 src3 VSS src2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsource4 src4 VSS src3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsource5 VPW VSS src4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* headroom replica
* a load device over a main device, bodies on the wells, with a long nfet between them that takes what
* the two leave of vdd; the replica current falls steeply where their thresholds approach vdd
xreplicap repa repa VDD VNW sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsense repa repa repb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreplican repb repb VSS PWSENSE sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* p-well pull-down
* mirrors the replica; the loop settles where it takes the whole pull-up current, and at the slow cold
* corner, where the replica stays short of that, the well rests on the clamp
xmirror VPW repb VSS PWSENSE sky130_fd_pr__nfet_01v8 w=2.1 l=0.25 ad=0.609 as=0.609 pd=4.78 ps=4.78

* p-well clamp
xclampp VPW VPW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* n-well sink reference
* the same five l 20 as the p-well pull-up, into a diode
xreference1 ref1 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreference2 ref2 VSS ref1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreference3 ref3 VSS ref2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreference4 ref4 VSS ref3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreference5 ref VSS ref4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrefdiode ref ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* n-well sink
xsink VNW ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* n-well clamp
* a load device in the n-well with gate, drain and body on the well
xclampn VNW VNW VDD VNW sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* bypass
* split between the rails so that a supply ramp puts about 0.3 VDD of forward bias on each well at once
xbypassp VPW VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xrampp VDD VPW sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xbypassn VDD VNW sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xrampn VNW VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15
.ends
