.subckt switches1 vinp vinn bap bbp bfp ban bbn bfn xp xn outp outn refp refn vcmi ps psb pse ph phb ahi ahib alo alob bhi bhib blo blob vdd vss

* INPUT
* Each side's input devices sit in wells of their own, the NMOS in a p-well isolated by deep n-well, so their
* bodies can follow the input while it is tracked. Without body effect the dead band near 1.0 V at 1.71 V and
* -40 C closes from about 0.18 V of missing overdrive to a few tens of millivolts.
Xinapn vinp ps bap pwp sky130_fd_pr__nfet_01v8_lvt w=90 l=0.15 nf=9 ad=14.5 as=14.5 pd=102.9 ps=102.9 $ half the Cf switch for half the cap
Xinapp vinp psb bap nwp sky130_fd_pr__pfet_01v8 w=180 l=0.15 nf=18 ad=26.1 as=29 pd=185.22 ps=205.8
Xinbpn vinp ps bbp pwp sky130_fd_pr__nfet_01v8_lvt w=90 l=0.15 nf=9 ad=14.5 as=14.5 pd=102.9 ps=102.9
Xinbpp vinp psb bbp nwp sky130_fd_pr__pfet_01v8 w=180 l=0.15 nf=18 ad=26.1 as=29 pd=185.22 ps=205.8
Xinfpn vinp ps bfp pwp sky130_fd_pr__nfet_01v8_lvt w=180 l=0.15 nf=18 ad=26.1 as=29 pd=185.22 ps=205.8 $ fades out above 1.0 V at ss_cold, where the PMOS takes over
Xinfpp vinp psb bfp nwp sky130_fd_pr__pfet_01v8 w=360 l=0.15 nf=36 ad=52.2 as=55.1 pd=370.44 ps=391.02 $ twice the NMOS, for the last of the dead band near 1.06 V
Xinann vinn ps ban pwn sky130_fd_pr__nfet_01v8_lvt w=90 l=0.15 nf=9 ad=14.5 as=14.5 pd=102.9 ps=102.9
Xinanp vinn psb ban nwn sky130_fd_pr__pfet_01v8 w=180 l=0.15 nf=18 ad=26.1 as=29 pd=185.22 ps=205.8
Xinbnn vinn ps bbn pwn sky130_fd_pr__nfet_01v8_lvt w=90 l=0.15 nf=9 ad=14.5 as=14.5 pd=102.9 ps=102.9
Xinbnp vinn psb bbn nwn sky130_fd_pr__pfet_01v8 w=180 l=0.15 nf=18 ad=26.1 as=29 pd=185.22 ps=205.8
Xinfnn vinn ps bfn pwn sky130_fd_pr__nfet_01v8_lvt w=180 l=0.15 nf=18 ad=26.1 as=29 pd=185.22 ps=205.8
Xinfnp vinn psb bfn nwn sky130_fd_pr__pfet_01v8 w=360 l=0.15 nf=36 ad=52.2 as=55.1 pd=370.44 ps=391.02

* BODY TIES
* Bodies follow the input on ps and return to the rails on ph, which never overlaps ps, so a body is never tied to
* both. In hold a body at the input would forward bias the junction on a bottom plate driven to a reference.
Xtpwpn pwp ps vinp pwp sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtpwpp pwp psb vinp nwp sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtnwpn nwp ps vinp pwp sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtnwpp nwp psb vinp nwp sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xhpwp pwp ph vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xhnwp nwp phb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtpwnn pwn ps vinn pwn sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtpwnp pwn psb vinn nwn sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtnwnn nwn ps vinn pwn sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtnwnp nwn psb vinn nwn sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xhpwn pwn ph vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xhnwn nwn phb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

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
