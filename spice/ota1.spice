.subckt ota1 inp inn outp outn cmc vbpref ib ps vdd vss

* BIAS
Xbias ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA from bias_gen
Xtail tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=12 m=12 $ 120 uA, VSD 0.27 V at ss_cold with vcmi at 0.25 V

* INPUT PAIR
Xinp d1 inp tail tail sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=12 m=12 $ internal slew 300 V/us into the Miller caps
Xinn d2 inn tail tail sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=12 m=12
* The output short leaves d1 - d2 near 0.25 V at the sampling edge, and Cgd would carry that into the
* sampled charge (3 mV of residue memory). These dummies are off and cancel most of Cgd across the pair.
Xneu1 d2 inp d2 tail sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=4 m=4
Xneu2 d1 inn d1 tail sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=4 m=4

* FIRST STAGE LOAD
Xload1 d1 vg vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=3 m=3 $ driver unit at the driver density
Xload2 d2 vg vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=3 m=3

* FIRST STAGE COMMON MODE
* One driver unit on each first-stage output draws the scaled sum of the driver currents, which the loop holds
* constant however far d1 and d2 split.
Xsense1 vsense d1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xsense2 vsense d2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xsensed vsense vsense vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=4 m=4
Xmirror vg vsense vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=4 m=4
Xgate vg vg vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=2 m=2 $ 40 uA, two thirds of one load

* FIRST-STAGE SHORT
* The output short alone leaves d1 and d2 apart by the pair's and loads' mismatch while sampling, and the
* common-mode sense then reads that split as a common-mode error. Shorting them in the sample phase cuts it.
Xdshort d1 ps d2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: at 1 um it pulled stage 1's output common mode 6 mV low at ss_cold

* SECOND STAGE
Xdrv1 outp d1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=18 m=18 $ 360 uA for PM and the rising slew
Xdrv2 outn d2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=18 m=18
Xsrc1 outp cmc vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=36 m=36 $ saturated at 1.35 V out and 1.71 V supply
Xsrc2 outn cmc vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=36 m=36

* COMPENSATION
Xzero1 d1 vdd z1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ Rz 1.1 to 3.4 kohm over corners
Xzero2 d2 vdd z2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmiller1 z1 outp sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF
Xmiller2 z2 outn sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* REFRESH LEVEL
* vbpref follows cmc, so Cr is refreshed to the level that the sources need rather than to a replica's. The
* matched bleeds pull vbpref down at start-up, when cmc starts high and Xfolin is off; without them the refresh
* pumped vbpref above the range of the NMOS refresh switch and the outputs stayed near ground.
Xfolin fd cmc vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=6 m=6
Xfolout vbpref vbpref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=6 m=6
Xfolmir1 fd fd vss vss sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=2 m=2
Xfolmir2 vbpref fd vss vss sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=2 m=2
Xfolbleed1 fd vg vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=2 m=2
Xfolbleed2 vbpref vg vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=2 m=2
.ends
