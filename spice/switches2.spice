.subckt switches2 vinp vinn bap bbp bfp ban bbn bfn xp xn outp outn refp refn vcmi ps psb pse ph phb ahi ahib alo alob bhi bhib blo blob vdd vss

* INPUT
Xinapn vinp ps bap vss sky130_fd_pr__nfet_01v8_lvt w=45 l=0.15 nf=5 ad=7.83 as=7.83 pd=55.74 ps=55.74
Xinapp vinp psb bap vdd sky130_fd_pr__pfet_01v8 w=45 l=0.15 nf=5 ad=7.83 as=7.83 pd=55.74 ps=55.74
Xinbpn vinp ps bbp vss sky130_fd_pr__nfet_01v8_lvt w=45 l=0.15 nf=5 ad=7.83 as=7.83 pd=55.74 ps=55.74
Xinbpp vinp psb bbp vdd sky130_fd_pr__pfet_01v8 w=45 l=0.15 nf=5 ad=7.83 as=7.83 pd=55.74 ps=55.74
Xinfpn vinp ps bfp vss sky130_fd_pr__nfet_01v8_lvt w=90 l=0.15 nf=9 ad=14.5 as=14.5 pd=102.9 ps=102.9 $ 1.7 kohm at 1.02 V, ss_cold, same Ron*C as stage 1
Xinfpp vinp psb bfp vdd sky130_fd_pr__pfet_01v8 w=90 l=0.15 nf=9 ad=14.5 as=14.5 pd=102.9 ps=102.9
Xinann vinn ps ban vss sky130_fd_pr__nfet_01v8_lvt w=45 l=0.15 nf=5 ad=7.83 as=7.83 pd=55.74 ps=55.74
Xinanp vinn psb ban vdd sky130_fd_pr__pfet_01v8 w=45 l=0.15 nf=5 ad=7.83 as=7.83 pd=55.74 ps=55.74
Xinbnn vinn ps bbn vss sky130_fd_pr__nfet_01v8_lvt w=45 l=0.15 nf=5 ad=7.83 as=7.83 pd=55.74 ps=55.74
Xinbnp vinn psb bbn vdd sky130_fd_pr__pfet_01v8 w=45 l=0.15 nf=5 ad=7.83 as=7.83 pd=55.74 ps=55.74
Xinfnn vinn ps bfn vss sky130_fd_pr__nfet_01v8_lvt w=90 l=0.15 nf=9 ad=14.5 as=14.5 pd=102.9 ps=102.9
Xinfnp vinn psb bfn vdd sky130_fd_pr__pfet_01v8 w=90 l=0.15 nf=9 ad=14.5 as=14.5 pd=102.9 ps=102.9

* SUMMING NODE RESET
Xrstp xp pse vcmi vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrstn xn pse vcmi vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* FLIP
Xflippn bfp ph outp vss sky130_fd_pr__nfet_01v8_lvt w=90 l=0.15 nf=9 ad=14.5 as=14.5 pd=102.9 ps=102.9
Xflippp bfp phb outp vdd sky130_fd_pr__pfet_01v8 w=90 l=0.15 nf=9 ad=14.5 as=14.5 pd=102.9 ps=102.9
Xflipnn bfn ph outn vss sky130_fd_pr__nfet_01v8_lvt w=90 l=0.15 nf=9 ad=14.5 as=14.5 pd=102.9 ps=102.9
Xflipnp bfn phb outn vdd sky130_fd_pr__pfet_01v8 w=90 l=0.15 nf=9 ad=14.5 as=14.5 pd=102.9 ps=102.9

* DAC
Xdacapp bap ahib refp vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
Xdacapn bap alo refn vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xdacann ban ahi refn vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xdacanp ban alob refp vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
Xdacbpp bbp bhib refp vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
Xdacbpn bbp blo refn vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xdacbnn bbn bhi refn vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xdacbnp bbn blob refp vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* OUTPUT SHORT
Xshortn outp ps outn vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ only resets the outputs within a phase
Xshortp outp psb outn vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends
