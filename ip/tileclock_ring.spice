.subckt tileclock_ring VC BAND0 BAND1 RING_EN S3P S3N VDD VSS

* stages
* one crossing at stage 1, and each auxiliary input takes the stage two back with the sign that the stage between gives it, so it leads the main path (the reversed sign halves the frequency)
xstage1 S3N S3P S2N S2P S1P S1N VC FOOT vnw vpw VDD VSS tileclock_cell
xstage2 S1P S1N S3N S3P S2P S2N VC FOOT vnw vpw VDD VSS tileclock_cell
xstage3 S2P S2N S1P S1N S3P S3N VC FOOT vnw vpw VDD VSS tileclock_cell

* band banks
xband1 S1P S1N BAND0 BAND1 VDD VSS tileclock_band
xband2 S2P S2N BAND0 BAND1 VDD VSS tileclock_band
xband3 S3P S3N BAND0 BAND1 VDD VSS tileclock_band

* well drive
* the deep n-well under vpw sits on vdd, so its junctions stay reversed and load neither drive output
xbias vnw vpw RING_EN VDD VSS tileclock_bias

* footer
* 15 um in six fingers: under 80 mV drop at ff_hot, and the core leaks about 10 nA in sleep at ff_hot
xfooter FOOT RING_EN VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 m=6 mult=6 ad=0.725 as=0.725 pd=5.58 ps=5.58

* start kick
* about 9 fF: the enable edge kicks s1p, so every wake starts from the same imbalance
xkick RING_EN S1P sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* d2s input copies
* the d2s input gate per node (nfet 1 um), so stages 1 and 2 see the load of stage 3
xd2sn1p VSS S1P VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2sn1n VSS S1N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2sn2p VSS S2P VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2sn2n VSS S2N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
