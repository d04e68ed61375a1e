ITARO-FLIP model characterisation of the flash thresholds behind stage 6
* model/characterise.py fills in the fields between at signs: the include paths, the per-cycle schedule of the
* driver and of the threshold searches, and the transient settings.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/stage3.spice
.include @ROOT@/spice/flash.spice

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
vib1 vdd ib1 0
vib2 vdd ib2 0
vib3 vdd ib3 0
vib4 vdd ib4 0
vib5 vdd ib5 0

* REST OF THE CONVERTER'S CLOCK LOAD
* Stages 1 to 5 and the trunk wiring, as in the flash_thresholds bench.
cp1 p1 0 1407f
cp1b p1b 0 977f
cp1e p1e 0 109f
cp2 p2 0 1200f
cp2b p2b 0 793f
cp2e p2e 0 87f
cl1 l1 0 156f
cl2 l2 0 114f

* SEARCH INTEGRATOR
* During each window of step the level moves by the window's value, down if the decision is high.
.subckt search step decision vdd level
cint level 0 1p
rint level 0 1T
bint 0 level i={v(step)*1p/9n*(v(decision) > v(vdd)/2 ? -1 : 1)}
.ends search

* DRIVER
* Stage 6 holds near +0.6 V for the upper comparator (D = +1, residue near +0.4 V), near 0 for the middle one
* and near -0.6 V for the lower one. Its input is set during p1, before it samples on p2.
vbase base 0 pwl(@based@)
vusefh usefh 0 pwl(@usefh@)
vstepfh stepfh 0 pwl(@stepfh@)
xsearchfh stepfh fh vdd searchfh search
vusefm usefm 0 pwl(@usefm@)
vstepfm stepfm 0 pwl(@stepfm@)
xsearchfm stepfm fm vdd searchfm search
vusefl usefl 0 pwl(@usefl@)
vstepfl stepfl 0 pwl(@stepfl@)
xsearchfl stepfl fl vdd searchfl search
bdrive drive 0 v={v(base) + v(usefh)*v(searchfh) + v(usefm)*v(searchfm) + v(usefl)*v(searchfl)}
bdrivep inp_s 0 v={0.9 + v(drive)/2}
bdriven inn_s 0 v={0.9 - v(drive)/2}
rinp inp_s r5p 200
rinn inn_s r5n 200

* STAGE 6 AND THE FLASH
xs6 r5p r5n r6p r6n refp refn vcm vcmi p2 p2b p2e p1 p1b l2 ib6 b6h b6l vdd 0 stage3
xfl r6p r6n refp refn vcm p1e p1eb p2 p2b l1 fh fm fl vdd 0 flash

@TRAN@

.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(vdd) v(refp) v(refn) v(p1) v(p2) v(p1e) v(p2e) v(drive) v(r6p) v(r6n) v(fh) v(fm) v(fl)
run
rusage all
let vref = v(refp) - v(refn)
let res6 = v(r6p) - v(r6n)
wrdata @DATA@ v(vdd) vref v(p1) v(p2) v(p1e) v(p2e) v(drive) res6 v(fh) v(fm) v(fl)
.endc
.end
