.subckt comparator vinp vinn ctp_r ctn_r ctp_t ctn_t vcm pt ptb pr prb lat q qb vdd vss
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

* INPUT TRACK SWITCHES
* Scaled from the MDAC input switch to the same Ron*C on 37 fF, so both paths track alike.
xtnp vinp en botp vss sky130_fd_pr__nfet_01v8_lvt w=37 l=0.15 nf=4 ad=5.365 as=8.048 pd=38.16 ps=57.24
xtpp vinp enb botp vdd sky130_fd_pr__pfet_01v8 w=37 l=0.15 nf=4 ad=5.365 as=8.048 pd=38.16 ps=57.24
xtnn vinn en botn vss sky130_fd_pr__nfet_01v8_lvt w=37 l=0.15 nf=4 ad=5.365 as=8.048 pd=38.16 ps=57.24
xtpn vinn enb botn vdd sky130_fd_pr__pfet_01v8 w=37 l=0.15 nf=4 ad=5.365 as=8.048 pd=38.16 ps=57.24

* BOTTOM PLATE RESET
xbnp vcm pr botp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbpp vcm prb botp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbnn vcm pr botn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbpn vcm prb botn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* THRESHOLD SWITCHES
xrnp ctp_r pr thp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrpp ctp_r prb thp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrnn ctn_r pr thn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrpn ctn_r prb thn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsnp ctp_t en thp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspp ctp_t enb thp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsnn ctn_t en thn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspn ctn_t enb thn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TOP PLATE RESET
* NMOS alone, because its source is the vcm side and a PMOS is off at 0.9 V at ss_cold.
xtop topp pr vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xton topn pr vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* STRONGARM
xtail tail lat vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Input pair area sets about 6.4 mV of the input-referred offset sigma (top-plate gain 0.49).
xinp xp topp tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xinn xn topn tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlnp outn outp xp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlnn outp outn xn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlpp outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlpn outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* KICKBACK COMPENSATION
* Gate capacitors on lat give back the charge that the falling tail and drain nodes pull off the
* top plates. Without them the common-mode kick meets unequal track-switch resistance in the
* ss_cold dead band (about 1 V) and moves the threshold by some 24 mV. W is set for zero
* threshold shift at ss_cold and tt.
xkp lat topp lat vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xkn lat topn lat vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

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

* SET AND RESET DRIVERS
* Each output is driven both ways at once from the buffered StrongARM outputs, so the second
* edge does not wait on the first as in a cross-coupled NOR pair. A weak keeper holds the
* decision while the StrongARM is reset.
xidnb dnb dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xidpb dnb dn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xipnb dpb dp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xippb dpb dp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqdn q dp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqdp q dnb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbdn qb dn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbdp qb dpb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* KEEPER
xqkn q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
xqkp q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbkn qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbkp qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42

* TRACK RELEASE
* The track switches stay closed after pt falls until the StrongARM has decided. Their charge
* injection into the floating bottom plates depends on the input level, and it moved the
* threshold by up to 50 mV when pt fell within 0.3 ns of lat. The pt port is not used, because
* ptb alone sets the release.
* en = pt | !(dp | dn)
xen1 enx ptb em vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen2 em dp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen3 em dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xep1 enx ptb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xep2 enx dp ep vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xep3 ep dn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xebn enb enx vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xebp enb enx vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xenn en enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xenp en enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends comparator
