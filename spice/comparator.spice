.subckt comparator vinp vinn ctp_t ctn_t ctp_c ctn_c pe lat q qb vdd vss
* INPUT CAPACITORS
* Every unit is its own instance so that each draws its own mismatch.
xcinp1 topp botp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcinp2 topp botp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcinp3 topp botp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcinp4 topp botp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcinn1 topn botn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcinn2 topn botn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcinn3 topn botn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcinn4 topn botn sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* THRESHOLD CAPACITORS
xcthp topp thp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcthn topn thn sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* EARLY PHASE BUFFER
* The top plates open on the first stage and the track switches on the next two, so the sampled
* charge never sees the track switches' own charge.
xb1n x pe vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb1p x pe vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb2n en x vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak pull-down, so en waits for x
xb2p en x vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xb3n enb en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb3p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* TOP PLATES
* Held at vdd while tracking, so the switches pass a rail at every corner and their charge is the
* same on both sides. With the bottom plates then pulled to vss the top plates sit near 1.2 V.
xtop topp x vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xton topn x vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* INPUT TRACK SWITCHES
* Same Ron*C as the stage-1 MDAC input switch, 90 um per 100 fF, on 37 fF of Cin.
xtnp vinp en botp vss sky130_fd_pr__nfet_01v8_lvt w=33 l=0.15 nf=4 ad=4.785 as=7.178 pd=34.16 ps=51.24
xtpp vinp enb botp vdd sky130_fd_pr__pfet_01v8 w=33 l=0.15 nf=4 ad=4.785 as=7.178 pd=34.16 ps=51.24
xtnn vinn en botn vss sky130_fd_pr__nfet_01v8_lvt w=33 l=0.15 nf=4 ad=4.785 as=7.178 pd=34.16 ps=51.24
xtpn vinn enb botn vdd sky130_fd_pr__pfet_01v8 w=33 l=0.15 nf=4 ad=4.785 as=7.178 pd=34.16 ps=51.24

* BOTTOM PLATES TO VSS
xbnp botp enb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbnn botn enb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* THRESHOLD SWITCHES
* Cth moves from ctp_t to ctp_c after the top plates open and must settle before lat rises. The wide
* PMOS passes refp at ss_cold, where it has about 0.3 V of overdrive.
xtsnp ctp_t en thp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtspp ctp_t enb thp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtsnn ctn_t en thn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtspn ctn_t enb thn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcsnp ctp_c enb thp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcspp ctp_c en thp vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xcsnn ctn_c enb thn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcspn ctn_c en thn vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* STRONGARM
xtail tail lat vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Input pair area sets about 6.4 mV of the input-referred offset sigma.
xinp xp topp tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xinn xn topn tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlnp outn outp xp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlnn outp outn xn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlpp outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlpn outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PRECHARGE
xpop outp lat vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpon outn lat vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpxp xp lat vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpxn xn lat vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT BUFFERS
* Inverters give both StrongARM outputs the same load whatever the latch holds, so that the
* previous decision cannot bias the next one.
xidn dn outn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xidp dn outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xipn dp outp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xipp dp outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT LATCH
* outp falls when the input is above the threshold. Each buffered output pulls one side of a
* cross-coupled pair down, which holds the decision while the StrongARM is reset.
xsqb qb dp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsq q dn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xqn q qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqp q qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqbn qb q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqbp qb q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends comparator
