ITARO-FLIP supply power by block at 15 MS/s, -1 dBFS at bin 19 of 64
* itaro_flip feeds every block from one vdd, so its blocks are repeated here, each through its own 0 V source.
.include $ROOT/spice/stage1.spice
.include $ROOT/spice/stage2.spice
.include $ROOT/spice/stage3.spice
.include $ROOT/spice/flash.spice

.param tclk=20n
.param period={1/15meg}
.param fin={19/64/period}
.param amplitude={0.4*10**(-1/20)}
.param tstop={tclk+30*period}

.option klu

* SUPPLY, REFERENCES AND BIAS, RAMPED FROM ZERO
vdd vdd 0 pwl(0 0 {tclk} {vdd})
vrefp refp_s 0 pwl(0 0 {tclk} 1.3)
rrefp refp_s refp 10
vrefn refn_s 0 pwl(0 0 {tclk} 0.5)
rrefn refn_s refn 10
vvcm vcm_s 0 pwl(0 0 {tclk} 0.9)
rvcm vcm_s vcm 10
vsup_ibias vdd vdd_ibias 0
iibias vdd_ibias ibias pwl(0 0 {tclk} 10u)

* CLOCK, 50 OHM AND 1 NS EDGES
vclk clk_s 0 pulse(0 {vdd} {tclk} 1n 1n {period/2-1n} {period})
rclk clk_s clk 50

* INPUT, -1 DBFS THROUGH 200 OHM PER SIDE
vinp inp_s 0 sin(0.9 {amplitude} {fin} 0 0 30)
rinp inp_s inp 200
vinn inn_s 0 sin(0.9 {-amplitude} {fin} 0 0 30)
rinn inn_s inn 200

* BLOCK SUPPLIES
vsup_clock_gen vdd vdd_clock_gen 0
vsup_bias_gen vdd vdd_bias_gen 0
vsup_stage1 vdd vdd_stage1 0
vsup_stage2 vdd vdd_stage2 0
vsup_stage3 vdd vdd_stage3 0
vsup_stage4 vdd vdd_stage4 0
vsup_stage5 vdd vdd_stage5 0
vsup_stage6 vdd vdd_stage6 0
vsup_flash vdd vdd_flash 0

* CLOCKS AND BIAS
xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb l1 l2 dclk vdd_clock_gen 0 clock_gen
xbias ibias ib1 ib2 ib3 ib4 ib5 ib6 vcmi vdd_bias_gen 0 bias_gen

* PIPELINE
* The correction logic draws no supply current and is left out.
xs1 inp inn r1p r1n refp refn vcm vcmi p1 p1b p1e p2 p2b l1 ib1 b1h b1l vdd_stage1 0 stage1
xs2 r1p r1n r2p r2n refp refn vcm vcmi p2 p2b p2e p1 p1b l2 ib2 b2h b2l vdd_stage2 0 stage2
xs3 r2p r2n r3p r3n refp refn vcm vcmi p1 p1b p1e p2 p2b l1 ib3 b3h b3l vdd_stage3 0 stage3
xs4 r3p r3n r4p r4n refp refn vcm vcmi p2 p2b p2e p1 p1b l2 ib4 b4h b4l vdd_stage4 0 stage3
xs5 r4p r4n r5p r5n refp refn vcm vcmi p1 p1b p1e p2 p2b l1 ib5 b5h b5l vdd_stage5 0 stage3
xs6 r5p r5n r6p r6n refp refn vcm vcmi p2 p2b p2e p1 p1b l2 ib6 b6h b6l vdd_stage6 0 stage3
xfl r6p r6n refp refn vcm p1e p1eb p2 p2b l1 fh fm fl vdd_flash 0 flash

* WIRE ESTIMATES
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

.save v(vdd) v(refp_s) v(refn_s) v(vcm_s) i(vdd) i(vrefp) i(vrefn) i(vvcm) i(vsup_ibias)
+ i(vsup_clock_gen) i(vsup_bias_gen) i(vsup_stage1) i(vsup_stage2) i(vsup_stage3) i(vsup_stage4)
+ i(vsup_stage5) i(vsup_stage6) i(vsup_flash)
.tran 0.5n {tstop} uic

.control
run

* AVERAGE OVER THE LAST 20 CYCLES
* The converter's power settles within 10 cycles of the start, which the run leaves out.
let t_end = time[length(time) - 1]
let t_start = t_end - 20/15e6

let block_clock_gen = 1e3*v(vdd)*i(vsup_clock_gen)
let block_bias_gen = 1e3*v(vdd)*i(vsup_bias_gen)
let block_stage1 = 1e3*v(vdd)*i(vsup_stage1)
let block_stage2 = 1e3*v(vdd)*i(vsup_stage2)
let block_stage3 = 1e3*v(vdd)*i(vsup_stage3)
let block_stage4 = 1e3*v(vdd)*i(vsup_stage4)
let block_stage5 = 1e3*v(vdd)*i(vsup_stage5)
let block_stage6 = 1e3*v(vdd)*i(vsup_stage6)
let block_flash = 1e3*v(vdd)*i(vsup_flash)
let block_ibias = 1e3*v(vdd)*i(vsup_ibias)
let block_refp = -1e3*v(refp_s)*i(vrefp)
let block_refn = -1e3*v(refn_s)*i(vrefn)
let block_vcm = -1e3*v(vcm_s)*i(vvcm)
let block_total = -1e3*(v(vdd)*i(vdd) + v(refp_s)*i(vrefp) + v(refn_s)*i(vrefn) + v(vcm_s)*i(vvcm))

meas tran power_clock_gen_mw avg block_clock_gen from=$&t_start to=$&t_end
meas tran power_bias_gen_mw avg block_bias_gen from=$&t_start to=$&t_end
meas tran power_stage1_mw avg block_stage1 from=$&t_start to=$&t_end
meas tran power_stage2_mw avg block_stage2 from=$&t_start to=$&t_end
meas tran power_stage3_mw avg block_stage3 from=$&t_start to=$&t_end
meas tran power_stage4_mw avg block_stage4 from=$&t_start to=$&t_end
meas tran power_stage5_mw avg block_stage5 from=$&t_start to=$&t_end
meas tran power_stage6_mw avg block_stage6 from=$&t_start to=$&t_end
meas tran power_flash_mw avg block_flash from=$&t_start to=$&t_end
meas tran power_ibias_mw avg block_ibias from=$&t_start to=$&t_end
meas tran power_refp_mw avg block_refp from=$&t_start to=$&t_end
meas tran power_refn_mw avg block_refn from=$&t_start to=$&t_end
meas tran power_vcm_mw avg block_vcm from=$&t_start to=$&t_end
meas tran total_mw avg block_total from=$&t_start to=$&t_end

* SUMS
* total_mw is the converter bench's own formula, from the main sources alone, so it checks that no current
* escapes the split.
let power_stages3to6_mw = power_stage3_mw + power_stage4_mw + power_stage5_mw + power_stage6_mw
let power_references_mw = power_refp_mw + power_refn_mw + power_vcm_mw
let power_sum_mw = power_clock_gen_mw + power_bias_gen_mw + power_ibias_mw + power_references_mw
let power_sum_mw = power_sum_mw + power_stage1_mw + power_stage2_mw + power_stages3to6_mw + power_flash_mw
let split_error_mw = power_sum_mw - total_mw
print power_stages3to6_mw power_references_mw power_sum_mw split_error_mw
.endc
.end
