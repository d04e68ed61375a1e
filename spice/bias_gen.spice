.subckt bias_gen ibias ib1 ib2 ib3 ib4 ib5 ib6 vcmi vdd vss

* REFERENCE
* Every mirror is the 5 uA unit below; L=2 keeps the outputs within 2 % from 0.6 to 1.2 V of drain.
Xref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2

* DISTRIBUTION
Xout1 ib1 ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2 $ 10 uA
Xout2 ib2 ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA
Xout3 ib3 ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xout4 ib4 ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xout5 ib5 ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xout6 ib6 ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SUMMING NODE LEVEL
* vcmi is the overdrive of a long diode less that of a wide follower in weak inversion, about 0.25 V.
Xpsink pref ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
Xpref pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpsrc vg pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA
Xlevel vg vg vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=2 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ narrow and long for 0.4 V of overdrive
Xfollow vdd vg vcmi vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=8 m=8 $ 1/gm about 1.5 kohm
Xfsink vcmi ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4 $ 20 uA
Xdecap vcmi vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF
.ends
