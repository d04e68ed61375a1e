ITARO-FLIP stage-1 upper comparator threshold and offset by successive approximation
* The comparator is read inside the real stage 1, behind clock_gen and bias_gen and loaded by stage 2. The input
* is held during each p1 and moved by a halving step during each p2, by a bench integrator that follows qh.
.include $ROOT/spice/stage1.spice
.include $ROOT/spice/stage2.spice

.param period={1/15meg}
.param tclk=20n
.param nominal=0.2
.param firststep=0.032
.param firstcycle=2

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
* Stages 3 to 6, the flash and the trunk wiring of itaro_flip, from the charge that each clock edge delivers
* to them in a 16-cycle converter slice at tt (schematic).
cp1 p1 0 680f
cp1b p1b 0 446f
cp1e p1e 0 107f
cp2 p2 0 682f
cp2b p2b 0 446f
cp2e p2e 0 85f
cl1 l1 0 172f
cl2 l2 0 114f

* SEARCH
* The first decisions come while the bias settles, so the search starts at cycle firstcycle. Nine steps from
* +-32 mV end at 0.125 mV. The result is read in the p1 after the last step, because the comparators' bottom
* plates kick the input pins for a few ns after each p1e edge.
vwindow window 0 pulse(0 1 {tclk+firstcycle*period+45n} 1n 1n 8n {period})
cstep search 0 1p
rstep search 0 1T
bstep 0 search i={v(window)*1p/9n*firststep*pow(0.5, floor((time-tclk)/period) - firstcycle)*(v(b1h) > v(vdd)/2 ? -1 : 1)}
bdrivep inp_s 0 v={0.9 + (nominal + v(search))/2}
bdriven inn_s 0 v={0.9 - (nominal + v(search))/2}
rinp inp_s inp 200
rinn inn_s inn 200

* STAGE 1, LOADED BY STAGE 2
xs1 inp inn r1p r1n refp refn vcm vcmi p1 p1b p1e p2 p2b l1 ib1 b1h b1l vdd 0 stage1
xs2 r1p r1n r2p r2n refp refn vcm vcmi p2 p2b p2e p1 p1b l2 ib2 b2h b2l vdd 0 stage2
cl2p r2p 0 150f
cl2n r2n 0 150f

.control
save v(inp) v(inn) v(search) v(b1h) v(vdd)
tran 0.5n 776n uic
meas tran positive find v(inp) at=773n
meas tran negative find v(inn) at=773n
let threshold_mv = (positive - negative)*1000
let offset_mv = threshold_mv - 200
print threshold_mv offset_mv
.endc
.end
