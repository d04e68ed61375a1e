ITARO-FLIP amplifier output common mode from supply and clock start, six MDACs holding residues of a third of Vref
* The input is held at Vref/3 differential, so the decisions alternate +1, -1, +1, ... down the pipeline and
* every stage holds a residue of +-Vref/3 while its outputs are shorted in the other phase. The MDACs are built
* from their leaf cells with those decisions wired in, and each comparator is replaced by its input and clock
* load, which keeps the bench short enough for a mismatch run.

* MDACS
* The DAC switch enables are ports. dac_logic passes the hold phase to ahi and bhi for D = +1 and to alo and
* blo for D = -1, so the bench drives them from the phases directly.
.subckt mdac1 vinp vinn voutp voutn refp refn vcm vcmi ps psb pse ph phb
+ ahi ahib alo alob bhi bhib blo blob ib vdd vss
xcaps xp xn bap bbp bfp ban bbn bfn caps1
xsw vinp vinn bap bbp bfp ban bbn bfn xp xn voutp voutn refp refn vcmi ps psb pse ph phb
+ ahi ahib alo alob bhi bhib blo blob vdd vss switches1
xota xn xp voutp voutn cmc vbpref ib ps vdd vss ota1
xcmfb voutp voutn cmc vbpref vcm ps psb ph phb vdd vss cmfb1
cwxp xp vss 4f
cwxn xn vss 4f
cwinp vinp vss 25f
cwinn vinn vss 25f
cwoutp voutp vss 30f
cwoutn voutn vss 30f
cwbfp bfp vss 6f
cwbfn bfn vss 6f
ccmpp vinp vss 70f
ccmpn vinn vss 70f
.ends mdac1

.subckt mdac2 vinp vinn voutp voutn refp refn vcm vcmi ps psb pse ph phb
+ ahi ahib alo alob bhi bhib blo blob ib vdd vss
xcaps xp xn bap bbp bfp ban bbn bfn caps2
xsw vinp vinn bap bbp bfp ban bbn bfn xp xn voutp voutn refp refn vcmi ps psb pse ph phb
+ ahi ahib alo alob bhi bhib blo blob vdd vss switches2
xota xn xp voutp voutn cmc vbpref ib ps vdd vss ota2
xcmfb voutp voutn cmc vbpref vcm ps psb ph phb vdd vss cmfb2
cwxp xp vss 3f
cwxn xn vss 3f
cwinp vinp vss 20f
cwinn vinn vss 20f
cwoutp voutp vss 20f
cwoutn voutn vss 20f
cwbfp bfp vss 4f
cwbfn bfn vss 4f
ccmpp vinp vss 70f
ccmpn vinn vss 70f
.ends mdac2

.subckt mdac3 vinp vinn voutp voutn refp refn vcm vcmi ps psb pse ph phb
+ ahi ahib alo alob bhi bhib blo blob ib vdd vss
xcaps xp xn bap bbp bfp ban bbn bfn caps3
xsw vinp vinn bap bbp bfp ban bbn bfn xp xn voutp voutn refp refn vcmi ps psb pse ph phb
+ ahi ahib alo alob bhi bhib blo blob vdd vss switches3
xota xn xp voutp voutn cmc vbpref ib ps vdd vss ota3
xcmfb voutp voutn cmc vbpref vcm ps psb ph phb vdd vss cmfb3
cwxp xp vss 2f
cwxn xn vss 2f
cwinp vinp vss 15f
cwinn vinn vss 15f
cwoutp voutp vss 15f
cwoutn voutn vss 15f
cwbfp bfp vss 3f
cwbfn bfn vss 3f
ccmpp vinp vss 70f
ccmpn vinn vss 70f
.ends mdac3

.param tclk=20n
.param period={1/15meg}

.option klu

* SUPPLY, REFERENCES AND BIAS, RAMPED FROM ZERO
vdd vdd 0 pwl(0 0 {tclk} {vdd})
vrefp refp_s 0 pwl(0 0 {tclk} 1.3)
rrefp refp_s refp 10
vrefn refn_s 0 pwl(0 0 {tclk} 0.5)
rrefn refn_s refn 10
vvcm vcm_s 0 pwl(0 0 {tclk} 0.9)
rvcm vcm_s vcm 10
iibias vdd ibias pwl(0 0 {tclk} 10u)

* CLOCK, 50 OHM AND 1 NS EDGES
vclk clk_s 0 pulse(0 {vdd} {tclk} 1n 1n {period/2-1n} {period})
rclk clk_s clk 50

* INPUT AT VREF/3 THROUGH 200 OHM PER SIDE
vinp inp_s 0 {0.9+0.4/3}
vinn inn_s 0 {0.9-0.4/3}
rinp inp_s inp 200
rinn inn_s inn 200

* PIPELINE
* Odd stages sample on p1 and hold with D = +1, even stages sample on p2 and hold with D = -1.
xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb l1 l2 dclk vdd 0 clock_gen
xbias ibias ib1 ib2 ib3 ib4 ib5 ib6 vcmi vdd 0 bias_gen
xs1 inp inn r1p r1n refp refn vcm vcmi p1 p1b p1e p2 p2b
+ p2 p2b 0 vdd p2 p2b 0 vdd ib1 vdd 0 mdac1
xs2 r1p r1n r2p r2n refp refn vcm vcmi p2 p2b p2e p1 p1b
+ 0 vdd p1 p1b 0 vdd p1 p1b ib2 vdd 0 mdac2
xs3 r2p r2n r3p r3n refp refn vcm vcmi p1 p1b p1e p2 p2b
+ p2 p2b 0 vdd p2 p2b 0 vdd ib3 vdd 0 mdac3
xs4 r3p r3n r4p r4n refp refn vcm vcmi p2 p2b p2e p1 p1b
+ 0 vdd p1 p1b 0 vdd p1 p1b ib4 vdd 0 mdac3
xs5 r4p r4n r5p r5n refp refn vcm vcmi p1 p1b p1e p2 p2b
+ p2 p2b 0 vdd p2 p2b 0 vdd ib5 vdd 0 mdac3
xs6 r5p r5n r6p r6n refp refn vcm vcmi p2 p2b p2e p1 p1b
+ 0 vdd p1 p1b 0 vdd p1 p1b ib6 vdd 0 mdac3

* COMPARATOR LOADS
* Input load of the three flash comparators on stage 6, and the gate load that the fifteen comparators put on
* the phases (pr on ph, prb on phb, the release gates on psb).
cflashp r6p 0 105f
cflashn r6n 0 105f
ccmpp1 p1 0 120f
ccmpp1b p1b 0 132f
ccmpp2 p2 0 180f
ccmpp2b p2b 0 168f

* WIRE ESTIMATES OF THE TOP LEVEL
cwp1 p1 0 90f
cwp1b p1b 0 90f
cwp2 p2 0 90f
cwp2b p2b 0 90f
cwp1e p1e 0 50f
cwp2e p2e 0 50f
cwl1 l1 0 60f
cwl2 l2 0 50f
cwrefp refp 0 120f
cwrefn refn 0 120f
cwvcm vcm 0 120f
cwvcmi vcmi 0 60f

.save v(r1p) v(r1n) v(r2p) v(r2n) v(r3p) v(r3n) v(r4p) v(r4n) v(r5p) v(r5n) v(r6p) v(r6n)
.tran 2n {tclk+11*period+1n} uic

.control
run

* PHASE ENDS OF THE 11TH CYCLE
* Read 2 ns before each clock edge from the 10th cycle on, as the converter bench does: one sample and one
* hold phase of every stage.
let cm_error_mv = 0
foreach k 1 2 3 4 5 6
  let cm = (v(r{$k}p) + v(r{$k}n))/2
  let worst = 0
  foreach half 1 2
    let tread = 20e-9 + (10 + 0.5*$half)*66.666667e-9 - 2e-9
    * A failed measure leaves 0 V here, which fails the row.
    let cm_read = 0
    meas tran cm_read find cm at=$&tread
    if abs(cm_read - 0.9) > worst
      let worst = abs(cm_read - 0.9)
    end
  end
  let cm{$k}_error_mv = 1e3*worst
  if 1e3*worst > cm_error_mv
    let cm_error_mv = 1e3*worst
  end
end
print cm1_error_mv cm2_error_mv cm3_error_mv cm4_error_mv cm5_error_mv cm6_error_mv cm_error_mv
.endc
.end
