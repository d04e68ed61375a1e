* Converter with its correction logic, started from zero. The including deck sets period, fin and tstop.
.include $ROOT/spice/stage1.spice
.include $ROOT/spice/stage2.spice
.include $ROOT/spice/stage3.spice
.include $ROOT/spice/flash.spice
.include $ROOT/spice/itaro_flip.spice

.param amplitude={0.4*10**(-1/20)}

* KLU factors this 8,000-equation matrix several times faster than the default solver.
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

* INPUT, -1 DBFS THROUGH 200 OHM PER SIDE
vinp inp_s 0 sin(0.9 {amplitude} {fin} 0 0 30)
rinp inp_s inp 200
vinn inn_s 0 sin(0.9 {-amplitude} {fin} 0 0 30)
rinn inn_s inn 200

xadc inp inn refp refn vcm ibias clk dclk b1h b1l b2h b2l b3h b3l b4h b4l b5h b5l b6h b6l fh fm fl
+ vdd 0 itaro_flip

* CORRECTION LOGIC
vrst rst_s 0 pwl(0 0 {tclk+2*period} 0 {tclk+2*period+1n} {vdd})
rrst rst_s rst_n 1k
araw [rst_n dclk b1h b1l b2h b2l b3h b3l b4h b4l b5h b5l b6h b6l fh fm fl]
+ [drst ddclk db1h db1l db2h db2l db3h db3l db4h db4l db5h db5l db6h db6l dfh dfm dfl] tobits
.model tobits adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
acorr [drst ddclk db1h db1l db2h db2l db3h db3l db4h db4l db5h db5l db6h db6l dfh dfm dfl]
+ [dvalid dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0] correction
.model correction d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/correction_cosim.vvp"]
acode [dvalid dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0] [valid d7 d6 d5 d4 d3 d2 d1 d0] tolevels
.model tolevels dac_bridge(out_low=0 out_high={vdd} t_rise=0.1n t_fall=0.1n)

.save v(dclk) v(valid) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.save v(xadc.r1p) v(xadc.r1n) v(xadc.r2p) v(xadc.r2n) v(xadc.r3p) v(xadc.r3n)
.save v(xadc.r4p) v(xadc.r4n) v(xadc.r5p) v(xadc.r5n) v(xadc.r6p) v(xadc.r6n)
.save v(vdd) v(refp_s) v(refn_s) v(vcm_s) i(vdd) i(vrefp) i(vrefn) i(vvcm)
.save v(inp) v(inn) v(xadc.p1) v(xadc.p2) v(b1h) v(b1l)
.tran 0.5n {tstop} uic

.control
* XSPICE devices would cut trtol to 1 for the whole circuit; keep the analog default.
set xtrtol=7
set wr_singlescale
set wr_vecnames
run
let dclk = v(dclk)
let valid = v(valid)
let d7 = v(d7)
let d6 = v(d6)
let d5 = v(d5)
let d4 = v(d4)
let d3 = v(d3)
let d2 = v(d2)
let d1 = v(d1)
let d0 = v(d0)
wrdata codes.txt dclk valid d7 d6 d5 d4 d3 d2 d1 d0
let cm1 = (v(xadc.r1p) + v(xadc.r1n))/2
let cm2 = (v(xadc.r2p) + v(xadc.r2n))/2
let cm3 = (v(xadc.r3p) + v(xadc.r3n))/2
let cm4 = (v(xadc.r4p) + v(xadc.r4n))/2
let cm5 = (v(xadc.r5p) + v(xadc.r5n))/2
let cm6 = (v(xadc.r6p) + v(xadc.r6n))/2
let power = -(v(vdd)*i(vdd) + v(refp_s)*i(vrefp) + v(refn_s)*i(vrefn) + v(vcm_s)*i(vvcm))
wrdata analog.txt cm1 cm2 cm3 cm4 cm5 cm6 power
let res1 = v(xadc.r1p) - v(xadc.r1n)
let vin = v(inp) - v(inn)
let p1 = v(xadc.p1)
let p2 = v(xadc.p2)
let b1h = v(b1h)
let b1l = v(b1l)
wrdata probe.txt vin res1 p1 p2 b1h b1l
.endc
