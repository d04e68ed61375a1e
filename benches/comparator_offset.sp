ITARO-FLIP stage-1 upper comparator threshold and offset by successive approximation
.param period=66.6667n
.param nominal=0.2
.param firststep=0.064

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vrefp refp_s 0 1.3
vrefn refn_s 0 0.5
vvcm vcm_s 0 0.9
rrefp refp_s refp 10
rrefn refn_s refn 10
rvcm vcm_s vcm 10

* CLOCKS
vclk clk_s 0 pulse(0 {vdd} 0.5n 1n 1n 32.3333n {period})
rclk clk_s clk 50
xclock clk pt ptb p1e p1eb pr prb p2e p2eb lat l2 dclk vdd 0 clock_gen

* SEARCH
* Each decision moves the differential input by a halving step during p2, through an integrator.
* The first cycle is skipped, because the operating point leaves the comparator in no defined state.
vwindow window 0 pulse(0 1 {period+45n} 1n 1n 8n {period})
cstep search 0 1p
rstep search 0 1T
bstep 0 search i={v(window)*1p/9n*firststep*pow(0.5, floor(time/period) - 1)*(v(q) > v(qb) ? -1 : 1)}
bdrivep inp_s 0 v={0.9 + (nominal + v(search))/2}
bdriven inn_s 0 v={0.9 - (nominal + v(search))/2}
rinp inp_s inp 200
rinn inn_s inn 200

* DEVICE UNDER TEST
xdut inp inn refp refn vcm vcm vcm pt ptb pr prb lat q qb vdd 0 comparator
cq q 0 15f $ dac_logic input and wire
cqb qb 0 15f

.control
save v(inp) v(inn) v(search) v(q) v(qb)
tran 20p 990n 0 0.1n
meas tran positive find v(inp) at=989n
meas tran negative find v(inn) at=989n
let threshold_mv = (positive - negative)*1000
let offset_mv = threshold_mv - 200
print threshold_mv offset_mv
.endc
.end
