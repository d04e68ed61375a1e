.subckt switches1 vinp vinn bap bbp bfp ban bbn bfn xp xn outp outn refp refn vcmi ps psb pse ph phb ahi ahib alo alob bhi bhib blo blob vdd vss

* INPUT
Xinapn vinp ps bap vss sky130_fd_pr__nfet_01v8_lvt w=90 l=0.15 nf=9 ad=14.5 as=14.5 pd=102.9 ps=102.9 $ half the Cf switch for half the cap
Xinapp vinp psb bap vdd sky130_fd_pr__pfet_01v8 w=90 l=0.15 nf=9 ad=14.5 as=14.5 pd=102.9 ps=102.9
Xinbpn vinp ps bbp vss sky130_fd_pr__nfet_01v8_lvt w=90 l=0.15 nf=9 ad=14.5 as=14.5 pd=102.9 ps=102.9
Xinbpp vinp psb bbp vdd sky130_fd_pr__pfet_01v8 w=90 l=0.15 nf=9 ad=14.5 as=14.5 pd=102.9 ps=102.9
Xinfpn vinp ps bfp vss sky130_fd_pr__nfet_01v8_lvt w=180 l=0.15 nf=18 ad=26.1 as=29 pd=185.22 ps=205.8 $ 0.86 kohm at 1.02 V, ss_cold
Xinfpp vinp psb bfp vdd sky130_fd_pr__pfet_01v8 w=180 l=0.15 nf=18 ad=26.1 as=29 pd=185.22 ps=205.8
Xinann vinn ps ban vss sky130_fd_pr__nfet_01v8_lvt w=90 l=0.15 nf=9 ad=14.5 as=14.5 pd=102.9 ps=102.9
Xinanp vinn psb ban vdd sky130_fd_pr__pfet_01v8 w=90 l=0.15 nf=9 ad=14.5 as=14.5 pd=102.9 ps=102.9
Xinbnn vinn ps bbn vss sky130_fd_pr__nfet_01v8_lvt w=90 l=0.15 nf=9 ad=14.5 as=14.5 pd=102.9 ps=102.9
Xinbnp vinn psb bbn vdd sky130_fd_pr__pfet_01v8 w=90 l=0.15 nf=9 ad=14.5 as=14.5 pd=102.9 ps=102.9
Xinfnn vinn ps bfn vss sky130_fd_pr__nfet_01v8_lvt w=180 l=0.15 nf=18 ad=26.1 as=29 pd=185.22 ps=205.8
Xinfnp vinn psb bfn vdd sky130_fd_pr__pfet_01v8 w=180 l=0.15 nf=18 ad=26.1 as=29 pd=185.22 ps=205.8

* SUMMING NODE RESET
Xrstp xp pse vcmi vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 230 to 340 ohm, kept small for low injection
Xrstn xn pse vcmi vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* FLIP
Xflippn bfp ph outp vss sky130_fd_pr__nfet_01v8_lvt w=180 l=0.15 nf=18 ad=26.1 as=29 pd=185.22 ps=205.8
Xflippp bfp phb outp vdd sky130_fd_pr__pfet_01v8 w=180 l=0.15 nf=18 ad=26.1 as=29 pd=185.22 ps=205.8
Xflipnn bfn ph outn vss sky130_fd_pr__nfet_01v8_lvt w=180 l=0.15 nf=18 ad=26.1 as=29 pd=185.22 ps=205.8
Xflipnp bfn phb outn vdd sky130_fd_pr__pfet_01v8 w=180 l=0.15 nf=18 ad=26.1 as=29 pd=185.22 ps=205.8

* DAC
Xdacapp bap ahib refp vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ 390 ohm at refp, ss_cold
Xdacapn bap alo refn vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 340 ohm at refn, ss_hot
Xdacann ban ahi refn vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xdacanp ban alob refp vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
Xdacbpp bbp bhib refp vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
Xdacbpn bbp blo refn vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xdacbnn bbn bhi refn vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xdacbnp bbn blob refp vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

* OUTPUT SHORT
Xshortn outp ps outn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ only resets the outputs within a phase
Xshortp outp psb outn vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends
