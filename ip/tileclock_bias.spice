.subckt tileclock_bias VNW VPW RING_EN VDD VSS

* enable
xenablep enb RING_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenablen enb RING_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* n-well clamp
* a load-type diode with its body on the well, so the bias follows the loads' threshold over the corners;
* 600 um at the sink current puts it 0.60 V under VDD at ss_cold, where 1 pC must stay under 0.65 V, and
* its standing current answers a pulse at once, with no loop to settle
xclampn VNW VNW VDD VNW sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=120 mult=120 ad=1.45 as=1.45 pd=10.58 ps=10.58
* n-well sink
* gate on RING_EN, so there is no bias node to charge at wake; 1.5 / 3.2 gives 35 uA at ss_hot, where
* 20 uA must move the well by under 30 mV, and 61 uA at ss_cold for the 1 pC pulse
xsinkn VNW RING_EN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=3.2 ad=0.435 as=0.435 pd=3.58 ps=3.58
* n-well to VDD in sleep
xrestn VNW RING_EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* p-well level, kept in sleep
* the source chain and the replica run at tens of nanoamperes in sleep as well, so the level is already
* set at wake; the loop integrates on the level node
xsource1 src1 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsource2 src2 VSS src1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsource3 src3 VSS src2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsource4 src4 VSS src3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsource5 level VSS src4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* w 1.8: sets the p-well at tt and ff_cold, a wider mirror lowers both; l 0.5 with the replica
xmirror level repb VSS pwset sky130_fd_pr__nfet_01v8 w=1.8 l=0.5 ad=0.522 as=0.522 pd=4.18 ps=4.18
* holds the level against the follower gates' charge when the ring's p-well is joined at wake
xholdlevel level VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=24

* level clamp
* a follower like the set follower, over a diode: at ss_cold, where the loop asks for more, the set
* well rests near 0.57 V; 4.8 / 3.4 puts it there
xclampshift level level clampmid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclampset clampmid clampmid VSS VSS sky130_fd_pr__nfet_01v8 w=4.8 l=3.4 ad=1.392 as=1.392 pd=10.18 ps=10.18

* set well
* a follower of the level, the body of the replica and the drive node's value in sleep; l 0.5 as the
* p-well follower, so the two shift alike
xshift VDD level pwset pwset sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreference1 ref1 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreference2 ref2 VSS ref1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreference3 ref3 VSS ref2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreference4 ref4 VSS ref3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreference5 ref VSS ref4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 1.68 / 4: the former 0.42 / 1 at four times the area, so the set follower's bias matches
xrefdiode ref ref VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* twice the reference, 0.14 to 0.4 uA: the follower's bias, and most of the sleep current
xsetsink pwset ref VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=4 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* headroom replica
* a load over a main device, the load's body on its own gate as a forward-biased load, the main
* device's on the set well, with a long nfet between them that takes what the two leave of VDD;
* the loop multiplies their threshold mismatch through the body effect, so both are twice the area of
* the former minimum devices at the same W/L (p-well sigma 5 mV over 20 samples at ss_cold, 50 before)
xreplicap repa repa VDD repa sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsense repa repa repb VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xreplican repb repb VSS pwset sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* p-well follower
* a flipped voltage follower with a current-mirror gain of 10 onto the shunt; the follower carries the
* set follower's current density, so the drive node sits on the set well
* gate on VSS and the source switched: an enable edge on the gate of this long device pulled its drain
* a volt below VSS
xfeedon feedon enb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfeed fold VSS feedon VDD sky130_fd_pr__pfet_01v8 w=2.2 l=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
* 69 um in 162 fingers of 0.43 and 0.42 um, each a device of its own as drawn: 164 times the set
* follower's width for 150 to 190 times its current
xfollower fold level pwd pwd sky130_fd_pr__nfet_01v8 w=0.43 l=0.5 m=96 mult=96 ad=0.1247 as=0.1247 pd=1.44 ps=1.44
xfollower2 fold level pwd pwd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=66 mult=66 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xloop fold fold VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ten times the loop device: sinks up to 180 uA at ss_cold, where 1 pC needs 100 uA at once; a gain
* of 12 left 43 deg of margin there
xshunt VPW fold VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=10 mult=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
* restore at wake: pulls the drive node up from the charge shared with the ring's p-well
xrestore rsup level pwd pwd sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrestoreon rsup enb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 32 x 32: the follower loop's dominant pole (51 deg at ss_cold), and the charge that meets a pulse first
xholdpwd pwd VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* p-well switches
* The drive node keeps the set well's value through sleep while the ring's p-well sits on VSS, so the
* follower's gate charge does not change at wake; joining the two moves the drive node by a tenth.
xjoin pwd RING_EN VPW VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=10 mult=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpreset pwd enb pwset VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrestp VPW enb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* p-well hold
* A fast supply ramp lifts the p-well through its junction to the deep n-well before the enable
* inverter has the supply to turn xrestp on (VDD near 1.2 V at ss_cold); 12 x 12 keeps it under
* 0.35 V there, where it reached 0.72 V without, and adds a tenth to the drive node when joined.
xholdpw VPW VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12
.ends
