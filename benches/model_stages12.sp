ITARO-FLIP model characterisation of stages 1 and 2 and their comparators
* model/characterise.py fills in the fields between at signs: the include paths, the per-cycle schedule of the
* driver and of the threshold searches, and the transient settings.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/stage2.spice

.param period=@PERIOD@
.param tclk=@TCLK@

* SUPPLY, REFERENCES, BIAS AND CLOCK
vdd vdd 0 pwl(0 0 {tclk} {vdd})
vrefp refp_s 0 pwl(0 0 {tclk} 1.3)
rrefp refp_s refp 10
vrefn refn_s 0 pwl(0 0 {tclk} 0.5)
rrefn refn_s refn 10
vvcm vcm_s 0 pwl(0 0 {tclk} 0.9)
rvcm vcm_s vcm 10
iibias vdd ibias pwl(0 0 {tclk} 10u)
vclk clk_s 0 pulse(0 {vdd} {tclk} 1n 1n {period/2-1n} {period})
rclk clk_s clk 50

xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb l1 l2 dclk vdd 0 clock_gen
xbias ibias ib1 ib2 ib3 ib4 ib5 ib6 vcmi vdd 0 bias_gen
vib3 vdd ib3 0
vib4 vdd ib4 0
vib5 vdd ib5 0
vib6 vdd ib6 0

* REST OF THE CONVERTER'S CLOCK LOAD
* Stages 3 to 6, the flash and the trunk wiring, as in the residue bench.
cp1 p1 0 680f
cp1b p1b 0 446f
cp1e p1e 0 107f
cp2 p2 0 682f
cp2b p2b 0 446f
cp2e p2e 0 85f
cl1 l1 0 172f
cl2 l2 0 114f

* SEARCH INTEGRATOR
* During each window of step the level moves by the window's value, down if the decision is high.
.subckt search step decision vdd level
cint level 0 1p
rint level 0 1T
bint 0 level i={v(step)*1p/9n*(v(decision) > v(vdd)/2 ? -1 : 1)}
.ends search

* DRIVER
* The base level holds each cycle's plan (a search's start, a fixed level or a ramp through the sampling edge),
* and each search adds its integrator in its own cycles. Stage 2's searches move stage 1's input by half their
* step, so that r1 crosses +-0.2 V.
vbase base 0 pwl(@basea@)
vuse1h use1h 0 pwl(@use1h@)
vstep1h step1h 0 pwl(@step1h@)
xsearch1h step1h b1h vdd search1h search
vuse1l use1l 0 pwl(@use1l@)
vstep1l step1l 0 pwl(@step1l@)
xsearch1l step1l b1l vdd search1l search
vuse2h use2h 0 pwl(@use2h@)
vstep2h step2h 0 pwl(@step2h@)
xsearch2h step2h b2h vdd search2h search
vuse2l use2l 0 pwl(@use2l@)
vstep2l step2l 0 pwl(@step2l@)
xsearch2l step2l b2l vdd search2l search
bdrive drive 0 v={v(base) + v(use1h)*v(search1h) + v(use1l)*v(search1l) + v(use2h)*v(search2h)
+ + v(use2l)*v(search2l)}
bdrivep inp_s 0 v={0.9 + v(drive)/2}
bdriven inn_s 0 v={0.9 - v(drive)/2}
rinp inp_s inp 200
rinn inn_s inn 200

* STAGE 1, LOADED BY STAGE 2
xs1 inp inn r1p r1n refp refn vcm vcmi p1 p1b p1e p2 p2b l1 ib1 b1h b1l vdd 0 stage1
xs2 r1p r1n r2p r2n refp refn vcm vcmi p2 p2b p2e p1 p1b l2 ib2 b2h b2l vdd 0 stage2
cl2p r2p 0 150f
cl2n r2n 0 150f

@TRAN@

.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(vdd) v(refp) v(refn) v(p1) v(p2) v(p1e) v(p2e) v(drive) v(inp) v(inn)
save v(r1p) v(r1n) v(r2p) v(r2n) v(b1h) v(b1l) v(b2h) v(b2l)
run
rusage all
let vref = v(refp) - v(refn)
let pins = v(inp) - v(inn)
let res1 = v(r1p) - v(r1n)
let res2 = v(r2p) - v(r2n)
wrdata @DATA@ v(vdd) vref v(p1) v(p2) v(p1e) v(p2e) v(drive) pins res1 res2 v(b1h) v(b1l) v(b2h) v(b2l)
.endc
.end
