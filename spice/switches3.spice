.subckt switches3 vinp vinn bap bbp bfp ban bbn bfn xp xn outp outn refp refn vcmi ps psb pse ph phb ahi ahib alo alob bhi bhib blo blob vdd vss

* INPUT
Xinapn vinp ps bap vss sky130_fd_pr__nfet_01v8_lvt w=22.5 l=0.15 nf=3 ad=4.35 as=4.35 pd=31.16 ps=31.16
Xinapp vinp psb bap vdd sky130_fd_pr__pfet_01v8 w=22.5 l=0.15 nf=3 ad=4.35 as=4.35 pd=31.16 ps=31.16
Xinbpn vinp ps bbp vss sky130_fd_pr__nfet_01v8_lvt w=22.5 l=0.15 nf=3 ad=4.35 as=4.35 pd=31.16 ps=31.16
Xinbpp vinp psb bbp vdd sky130_fd_pr__pfet_01v8 w=22.5 l=0.15 nf=3 ad=4.35 as=4.35 pd=31.16 ps=31.16
Xinfpn vinp ps bfp vss sky130_fd_pr__nfet_01v8_lvt w=45 l=0.15 nf=5 ad=7.83 as=7.83 pd=55.74 ps=55.74 $ 3.4 kohm at 1.02 V, ss_cold, same Ron*C as stage 1
Xinfpp vinp psb bfp vdd sky130_fd_pr__pfet_01v8 w=45 l=0.15 nf=5 ad=7.83 as=7.83 pd=55.74 ps=55.74
Xinann vinn ps ban vss sky130_fd_pr__nfet_01v8_lvt w=22.5 l=0.15 nf=3 ad=4.35 as=4.35 pd=31.16 ps=31.16
Xinanp vinn psb ban vdd sky130_fd_pr__pfet_01v8 w=22.5 l=0.15 nf=3 ad=4.35 as=4.35 pd=31.16 ps=31.16
Xinbnn vinn ps bbn vss sky130_fd_pr__nfet_01v8_lvt w=22.5 l=0.15 nf=3 ad=4.35 as=4.35 pd=31.16 ps=31.16
Xinbnp vinn psb bbn vdd sky130_fd_pr__pfet_01v8 w=22.5 l=0.15 nf=3 ad=4.35 as=4.35 pd=31.16 ps=31.16
Xinfnn vinn ps bfn vss sky130_fd_pr__nfet_01v8_lvt w=45 l=0.15 nf=5 ad=7.83 as=7.83 pd=55.74 ps=55.74
Xinfnp vinn psb bfn vdd sky130_fd_pr__pfet_01v8 w=45 l=0.15 nf=5 ad=7.83 as=7.83 pd=55.74 ps=55.74

* SUMMING NODE RESET
Xrstp xp pse vcmi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrstn xn pse vcmi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FLIP
Xflippn bfp ph outp vss sky130_fd_pr__nfet_01v8_lvt w=45 l=0.15 nf=5 ad=7.83 as=7.83 pd=55.74 ps=55.74
Xflippp bfp phb outp vdd sky130_fd_pr__pfet_01v8 w=45 l=0.15 nf=5 ad=7.83 as=7.83 pd=55.74 ps=55.74
Xflipnn bfn ph outn vss sky130_fd_pr__nfet_01v8_lvt w=45 l=0.15 nf=5 ad=7.83 as=7.83 pd=55.74 ps=55.74
Xflipnp bfn phb outn vdd sky130_fd_pr__pfet_01v8 w=45 l=0.15 nf=5 ad=7.83 as=7.83 pd=55.74 ps=55.74

* DAC
Xdacapp bap ahib refp vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xdacapn bap alo refn vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xdacann ban ahi refn vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xdacanp ban alob refp vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xdacbpp bbp bhib refp vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xdacbpn bbp blo refn vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xdacbnn bbn bhi refn vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xdacbnp bbn blob refp vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* OUTPUT SHORT
Xshortn outp ps outn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ only resets the outputs within a phase
Xshortp outp psb outn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
