.subckt clock_gen clk p1 p1b p1e p1eb p2 p2b p2e p2eb l1 l2 dclk vdd vss

* INPUT BUFFER
Xinbn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xinbp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xinan clka clkb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xinap clka clkb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* DATA CLOCK
Xdcan dclkb clka vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdcap dclkb clka vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdcbn dclk dclkb vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xdcbp dclk dclkb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* PHASE 1 NON-OVERLAP
* The other phase is fed back from its driven net, so the gap is counted from the edge at the loads.
Xnor1pa en1 p2 nor1_s vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xnor1pb nor1_s clkb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xnor1na en1 p2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnor1nb en1 clkb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpre1_0n pre1_0 en1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long L sets the gap
Xpre1_0p pre1_0 en1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpre1_1n pre1_1 pre1_0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpre1_1p pre1_1 pre1_0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpre1_2n pre1_2 pre1_1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpre1_2p pre1_2 pre1_1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpre1_3n early1 pre1_2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpre1_3p early1 pre1_2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PHASE 1 LEAD DELAY
Xlead1_0n lead1_0 early1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.32 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L trimmed for a 0.3 to 0.6 ns lead at every corner
Xlead1_0p lead1_0 early1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.32 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlead1_1n lead1_1 lead1_0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.32 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlead1_1p lead1_1 lead1_0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.32 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlead1_2n lead1_2 lead1_1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.32 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlead1_2p lead1_2 lead1_1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.32 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlead1_3n late1 lead1_2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.32 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlead1_3p late1 lead1_2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.32 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PHASE 1 GATING
Xge1na qe1 late1 ge1_s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xge1nb ge1_s early1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xge1pa qe1 late1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xge1pb qe1 early1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The main phase passes a NAND with one input tied high, so its rising edge sees
* the same gate as the early phase.
Xgm1na qm1 late1 gm1_s vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
Xgm1nb gm1_s vdd vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
Xgm1pa qm1 late1 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
Xgm1pb qm1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58

* PHASE 1 DRIVERS
Xdr1_0n dr1_0 qm1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdr1_0p dr1_0 qm1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xdr1_1n dr1_1 dr1_0 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
Xdr1_1p dr1_1 dr1_0 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
Xdr1_2n p1 dr1_1 vss vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32 $ about 2.1 pF of switch gates and trunk
Xdr1_2p p1 dr1_1 vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=0.15 nf=12 ad=10.44 as=12.18 pd=75.48 ps=88.06
Xdb1_0n db1_0 qm1 vss vss sky130_fd_pr__nfet_01v8 w=5.3 l=0.15 ad=1.537 as=1.537 pd=11.18 ps=11.18 $ two stages, sized to land with the three-stage p1
Xdb1_0p db1_0 qm1 vdd vdd sky130_fd_pr__pfet_01v8 w=10.6 l=0.15 ad=3.074 as=3.074 pd=21.78 ps=21.78
Xdb1_1n p1b db1_0 vss vss sky130_fd_pr__nfet_01v8 w=39.2 l=0.15 nf=7 ad=6.496 as=6.496 pd=47.12 ps=47.12 $ p1b also carries the doubled stage-1 input PMOS
Xdb1_1p p1b db1_0 vdd vdd sky130_fd_pr__pfet_01v8 w=97.07 l=0.15 nf=16 ad=14.075 as=15.834 pd=101.7 ps=114.42
Xde1_0n de1_0 qe1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xde1_0p de1_0 qe1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xde1_1n de1_1 de1_0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xde1_1p de1_1 de1_0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xde1_2n p1e de1_1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 130 fF, mostly the comparators' early-phase buffers
Xde1_2p p1e de1_1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xdeb1_0n deb1_0 qe1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdeb1_0p deb1_0 qe1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdeb1_1n p1eb deb1_0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdeb1_1p p1eb deb1_0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* LATCH CLOCK 1
Xld1_0n ld1_0 p1e vss vss sky130_fd_pr__nfet_01v8 w=1 l=1.1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long L holds lat until the comparators' bottom plates and Cth have settled
Xld1_0p ld1_0 p1e vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1.1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xld1_1n ld1_1 ld1_0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xld1_1p ld1_1 ld1_0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xld1_2n l1 ld1_1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xld1_2p l1 ld1_1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* PHASE 2 NON-OVERLAP
Xnor2pa en2 p1 nor2_s vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xnor2pb nor2_s clka vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xnor2na en2 p1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnor2nb en2 clka vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpre2_0n pre2_0 en2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpre2_0p pre2_0 en2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpre2_1n pre2_1 pre2_0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpre2_1p pre2_1 pre2_0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpre2_2n pre2_2 pre2_1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpre2_2p pre2_2 pre2_1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpre2_3n early2 pre2_2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpre2_3p early2 pre2_2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PHASE 2 LEAD DELAY
Xlead2_0n lead2_0 early2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.32 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlead2_0p lead2_0 early2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.32 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlead2_1n lead2_1 lead2_0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.32 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlead2_1p lead2_1 lead2_0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.32 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlead2_2n lead2_2 lead2_1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.32 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlead2_2p lead2_2 lead2_1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.32 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlead2_3n late2 lead2_2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.32 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlead2_3p late2 lead2_2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.32 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PHASE 2 GATING
Xge2na qe2 late2 ge2_s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xge2nb ge2_s early2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xge2pa qe2 late2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xge2pb qe2 early2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xgm2na qm2 late2 gm2_s vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
Xgm2nb gm2_s vdd vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
Xgm2pa qm2 late2 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
Xgm2pb qm2 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58

* PHASE 2 DRIVERS
Xdr2_0n dr2_0 qm2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdr2_0p dr2_0 qm2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xdr2_1n dr2_1 dr2_0 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
Xdr2_1p dr2_1 dr2_0 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
Xdr2_2n p2 dr2_1 vss vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32
Xdr2_2p p2 dr2_1 vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=0.15 nf=12 ad=10.44 as=12.18 pd=75.48 ps=88.06
Xdb2_0n db2_0 qm2 vss vss sky130_fd_pr__nfet_01v8 w=3.9 l=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38
Xdb2_0p db2_0 qm2 vdd vdd sky130_fd_pr__pfet_01v8 w=7.8 l=0.15 ad=2.262 as=2.262 pd=16.18 ps=16.18
Xdb2_1n p2b db2_0 vss vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=5 ad=4.872 as=4.872 pd=35.34 ps=35.34
Xdb2_1p p2b db2_0 vdd vdd sky130_fd_pr__pfet_01v8 w=72.8 l=0.15 nf=12 ad=10.556 as=12.3153 pd=76.28 ps=88.9933
Xde2_0n de2_0 qe2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xde2_0p de2_0 qe2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xde2_1n de2_1 de2_0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xde2_1p de2_1 de2_0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xde2_2n p2e de2_1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xde2_2p p2e de2_1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xdeb2_0n deb2_0 qe2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdeb2_0p deb2_0 qe2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdeb2_1n p2eb deb2_0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdeb2_1p p2eb deb2_0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* LATCH CLOCK 2
Xld2_0n ld2_0 p2e vss vss sky130_fd_pr__nfet_01v8 w=1 l=1.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ l2 carries six comparators against nine on l1
Xld2_0p ld2_0 p2e vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xld2_1n ld2_1 ld2_0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xld2_1p ld2_1 ld2_0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xld2_2n l2 ld2_1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xld2_2p l2 ld2_1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends clock_gen
