ITARO-FLIP model characterisation of stages 3 to 6 and their comparators
* model/characterise.py fills in the fields between at signs: the include paths, the per-cycle schedule of the
* driver and of the threshold searches, and the transient settings.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/stage3.spice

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

* REST OF THE CONVERTER'S CLOCK LOAD
* Stages 1 and 2, from the charge that each edge delivers to them in the residue circuit at tt (extracted stage 1),
* with the flash and the trunk wiring of itaro_flip.
cp1 p1 0 1060f
cp1b p1b 0 1192f
cp1e p1e 0 186f
cp2 p2 0 914f
cp2b p2b 0 668f
cp2e p2e 0 70f
cl1 l1 0 230f
cl2 l2 0 82f

* SEARCH INTEGRATOR
* During each window of step the level moves by the window's value, down if the decision is high.
.subckt search step decision vdd level
cint level 0 1p
rint level 0 1T
bint 0 level i={v(step)*1p/9n*(v(decision) > v(vdd)/2 ? -1 : 1)}
.ends search

* DRIVERS
* Two chains, each stage 3 into stage 3, stand for stages 3 and 4 and for stages 5 and 6. The base level holds
* each cycle's plan (a search's start or a fixed level), and each search adds its integrator in its own cycles.
* The even stage's searches move the odd stage's input by half their step.

* STAGES 3 AND 4
vbaseb baseb 0 pwl(@baseb@)
vuse3h use3h 0 pwl(@use3h@)
vstep3h step3h 0 pwl(@step3h@)
xsearch3h step3h b3h vdd search3h search
vuse3l use3l 0 pwl(@use3l@)
vstep3l step3l 0 pwl(@step3l@)
xsearch3l step3l b3l vdd search3l search
vuse4h use4h 0 pwl(@use4h@)
vstep4h step4h 0 pwl(@step4h@)
xsearch4h step4h b4h vdd search4h search
vuse4l use4l 0 pwl(@use4l@)
vstep4l step4l 0 pwl(@step4l@)
xsearch4l step4l b4l vdd search4l search
bdriveb driveb 0 v={v(baseb) + v(use3h)*v(search3h) + v(use3l)*v(search3l) + v(use4h)*v(search4h)
+ + v(use4l)*v(search4l)}
bdrivebp in3p_s 0 v={0.9 + v(driveb)/2}
bdrivebn in3n_s 0 v={0.9 - v(driveb)/2}
rin3p in3p_s in3p 200
rin3n in3n_s in3n 200
xs3 in3p in3n r3p r3n refp refn vcm vcmi p1 p1b p1e p2 p2b l1 ib3 b3h b3l vdd 0 stage3
xs4 r3p r3n r4p r4n refp refn vcm vcmi p2 p2b p2e p1 p1b l2 ib4 b4h b4l vdd 0 stage3
cl4p r4p 0 150f
cl4n r4n 0 150f

* STAGES 5 AND 6
vbasec basec 0 pwl(@basec@)
vuse5h use5h 0 pwl(@use5h@)
vstep5h step5h 0 pwl(@step5h@)
xsearch5h step5h b5h vdd search5h search
vuse5l use5l 0 pwl(@use5l@)
vstep5l step5l 0 pwl(@step5l@)
xsearch5l step5l b5l vdd search5l search
vuse6h use6h 0 pwl(@use6h@)
vstep6h step6h 0 pwl(@step6h@)
xsearch6h step6h b6h vdd search6h search
vuse6l use6l 0 pwl(@use6l@)
vstep6l step6l 0 pwl(@step6l@)
xsearch6l step6l b6l vdd search6l search
bdrivec drivec 0 v={v(basec) + v(use5h)*v(search5h) + v(use5l)*v(search5l) + v(use6h)*v(search6h)
+ + v(use6l)*v(search6l)}
bdrivecp in5p_s 0 v={0.9 + v(drivec)/2}
bdrivecn in5n_s 0 v={0.9 - v(drivec)/2}
rin5p in5p_s in5p 200
rin5n in5n_s in5n 200
xs5 in5p in5n r5p r5n refp refn vcm vcmi p1 p1b p1e p2 p2b l1 ib5 b5h b5l vdd 0 stage3
xs6 r5p r5n r6p r6n refp refn vcm vcmi p2 p2b p2e p1 p1b l2 ib6 b6h b6l vdd 0 stage3
cl6p r6p 0 150f
cl6n r6n 0 150f

@TRAN@

.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(vdd) v(refp) v(refn) v(p1) v(p2) v(p1e) v(p2e) v(driveb) v(drivec)
save v(r3p) v(r3n) v(r4p) v(r4n) v(r5p) v(r5n) v(r6p) v(r6n)
save v(b3h) v(b3l) v(b4h) v(b4l) v(b5h) v(b5l) v(b6h) v(b6l)
run
rusage all
let vref = v(refp) - v(refn)
let res3 = v(r3p) - v(r3n)
let res4 = v(r4p) - v(r4n)
let res5 = v(r5p) - v(r5n)
let res6 = v(r6p) - v(r6n)
wrdata @DATA@ v(vdd) vref v(p1) v(p2) v(p1e) v(p2e) v(driveb) v(drivec) res3 res4 res5 res6 v(b3h) v(b3l) v(b4h) v(b4l) v(b5h) v(b5l) v(b6h) v(b6l)
.endc
.end
