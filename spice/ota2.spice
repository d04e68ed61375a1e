.subckt ota2 inp inn outp outn cmc vbpref ib ps vdd vss

* BIAS
Xbias ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA from bias_gen
Xtail tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=12 m=12 $ 60 uA

* INPUT PAIR
Xinp d1 inp tail tail sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=6 m=6 $ half of ota1 at the same density
Xinn d2 inn tail tail sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=6 m=6
* Cgd cancellation against the residue memory left by the output short, scaled from ota1.
Xneu1 d2 inp d2 tail sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=2 m=2
Xneu2 d1 inn d1 tail sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=2 m=2

* FIRST STAGE LOAD
Xload1 d1 vg vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 mult=3 m=3 $ 10 uA a unit, the driver density
Xload2 d2 vg vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 mult=3 m=3

* FIRST STAGE COMMON MODE
Xsense1 vsense d1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 mult=2 m=2 $ two units for matching to the drivers
Xsense2 vsense d2 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 mult=2 m=2
Xsensed vsense vsense vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=4 m=4 $ twice Xmirror
Xmirror vg vsense vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=2 m=2
Xgate vg vg vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 mult=2 m=2

* FIRST-STAGE SHORT
* The output short alone leaves d1 and d2 apart by the pair's and loads' mismatch while sampling, and the
* common-mode sense then reads that split as a common-mode error. Shorting them in the sample phase cuts it.
Xdshort d1 ps d2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SECOND STAGE
Xdrv1 outp d1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 mult=18 m=18 $ 180 uA
Xdrv2 outn d2 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 mult=18 m=18
Xsrc1 outp cmc vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=18 m=18
Xsrc2 outn cmc vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=18 m=18

* COMPENSATION
Xzero1 d1 vdd z1 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ wider than the 1/gm2 scaling, for PM at ss_cold
Xzero2 d2 vdd z2 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xmiller1 z1 outp sky130_fd_pr__cap_mim_m3_1 w=11.8 l=11.8 $ 0.28 pF, PM 68 deg at ff_cold with the comparator load of stage 3
Xmiller2 z2 outn sky130_fd_pr__cap_mim_m3_1 w=11.8 l=11.8

* REFRESH LEVEL
* vbpref follows cmc, so Cr is refreshed to the level that the sources need rather than to a replica's. The
* matched bleeds pull vbpref down at start-up, when cmc starts high and Xfolin is off; without them the refresh
* pumped vbpref above the range of the NMOS refresh switch and the outputs stayed near ground.
Xfolin fd cmc vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
Xfolout vbpref vbpref vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
Xfolmir1 fd fd vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xfolmir2 vbpref fd vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xfolbleed1 fd vg vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xfolbleed2 vbpref vg vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends
