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
* w 0.5: at w 0.42 and l 20 the kit's ss model has no solution below about 50 mV, so no power-up from 0 V
xsense repa repa repb VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xreplican repb repb VSS PWSENSE sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* p-well pull-down
* mirrors the replica; the loop settles where it takes the whole pull-up current, and at the slow cold
* corner, where the replica stays short of that, the well rests on the clamp
* w 1.7: ss_cold rests near 0.55 V and ff_cold near 0.25 V; a narrower mirror moves bias from ff_cold to ss_cold
xmirror VPW repb VSS PWSENSE sky130_fd_pr__nfet_01v8 w=1.7 l=0.25 ad=0.493 as=0.493 pd=3.98 ps=3.98

* p-well clamp
* 0.6 / 2: holds the well under 0.65 V at ss_cold with the whole pull-up current
xclampp VPW VPW VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78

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
* w 0.42: about 0.63 V at ss_cold, where the loads' own junctions take over as the clamp
xclampn VNW VNW VDD VNW sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bypass
* split between the rails so that a supply ramp puts about 0.2 VDD (144 against 576 um2) of forward bias on each well at once, and under 0.65 V on top of the bias at ff_cold
xbypassp VPW VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xrampp VDD VPW sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xbypassn VDD VNW sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xrampn VNW VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12
.ends
