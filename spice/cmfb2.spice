.subckt cmfb2 outp outn cmc vbpref vcm ps psb ph phb vdd vss

* SENSE
Xsense1 outp cmc sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ 150 fF
Xsense2 outn cmc sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

* REFRESH
* Cr is 1.5 Cc. It sits on the outputs only in the sample phase, and a start-up error falls by 2.5x a cycle.
Xrefresh1 ra1 rb1 sky130_fd_pr__cap_mim_m3_1 w=10.46 l=10.46 $ 225 fF
Xrefresh2 ra2 rb2 sky130_fd_pr__cap_mim_m3_1 w=10.46 l=10.46

* CHARGE IN HOLD
* Mid-rail levels sit in the ss_cold dead band, but Cr has a whole phase: 2 um settles it to 1e-4.
Xvcmn1 ra1 ph vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvcmp1 ra1 phb vcm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xref1 rb1 ph vbpref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ vbpref stays below 0.75 V, NMOS alone
Xvcmn2 ra2 ph vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvcmp2 ra2 phb vcm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xref2 rb2 ph vbpref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SHARE IN SAMPLE
Xoutn1 ra1 ps outp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xoutp1 ra1 psb outp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xgate1 rb1 ps cmc vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, for low injection on cmc
Xoutn2 ra2 ps outn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xoutp2 ra2 psb outn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xgate2 rb2 ps cmc vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* INJECTION DUMMY
* Both Xgate switches release half their channel charge onto cmc when ps falls, and on this node it
* moves the output common mode by Q/Cc. A dummy of their combined half-width takes it back on psb.
Xdummy cmc psb cmc vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
