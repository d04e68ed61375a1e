ITARO-FLIP first-stage residue against a slow input staircase
* The input takes 40 levels from -0.8 to +0.8 V differential, one per period, each applied in the middle of the
* hold phase like the residue bench's steps, and the residue is read at the end of the next hold window.
* The deck keeps the converter's settings (0.5 ns step cap, default reltol, KLU). With the residue bench's 0.1 ns
* cap and reltol of 1e-4 the run took 11 minutes at tt instead of 4, and no reading moved by more than 0.01 mV.
.include $ROOT/spice/stage1.spice
.include $ROOT/spice/stage2.spice

.param period={1/15meg}
.param tclk=20n
.param first_cycle=7
.param levels=40
.param low=-0.8
.param step={1.6/(levels-1)}
.param ramp_start={tclk+(first_cycle-1.25)*period+1n}

.option klu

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
vhalf half 0 {vdd/2}

* INPUT STAIRCASE THROUGH 200 OHM PER SIDE
* Each side is a ramp less a sawtooth of the same slope, so every level is flat and each step takes 1 ns.
vrampp inp_r 0 pwl(0 {0.9+low/2} {ramp_start} {0.9+low/2} {ramp_start+levels*period} {0.9+(low+levels*step)/2})
vsawp inp_r inp_s pulse(0 {step/2*(period-1n)/period} {ramp_start} {period-1n} 1n 0 {period})
rinp inp_s inp 200
vrampn inn_r 0 pwl(0 {0.9-low/2} {ramp_start} {0.9-low/2} {ramp_start+levels*period} {0.9-(low+levels*step)/2})
vsawn inn_s inn_r pulse(0 {step/2*(period-1n)/period} {ramp_start} {period-1n} 1n 0 {period})
rinn inn_s inn 200

xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb l1 l2 dclk vdd 0 clock_gen
xbias ibias ib1 ib2 ib3 ib4 ib5 ib6 vcmi vdd 0 bias_gen
xs1 inp inn r1p r1n refp refn vcm vcmi p1 p1b p1e p2 p2b l1 ib1 b1h b1l vdd 0 stage1
xs2 r1p r1n r2p r2n refp refn vcm vcmi p2 p2b p2e p1 p1b l2 ib2 b2h b2l vdd 0 stage2
* Stage 2's own next stage and the unused bias outputs are terminated in lumped form.
cl2p r2p 0 150f
cl2n r2n 0 150f
vib3 vdd ib3 0
vib4 vdd ib4 0
vib5 vdd ib5 0
vib6 vdd ib6 0

* REST OF THE CONVERTER'S CLOCK LOAD
cp1 p1 0 680f
cp1b p1b 0 446f
cp1e p1e 0 107f
cp2 p2 0 682f
cp2b p2b 0 446f
cp2e p2e 0 85f
cl1 l1 0 172f
cl2 l2 0 114f

.save v(p1e) v(p2) v(p2e) v(half) v(inp) v(inn) v(inp_s) v(inn_s) v(r1p) v(r1n) v(refp_s) v(refn_s) v(b1h) v(b1l)
+ v(vdd)
.tran 0.5n {tclk+(first_cycle+levels-0.75)*period} uic

.control
set wr_singlescale
set wr_vecnames
run
set transient = $curplot
let res = v(r1p) - v(r1n)
let vin = v(inp_s) - v(inn_s)
let vpins = v(inp) - v(inn)
let vref = v(refp_s) - v(refn_s)
let decision = (v(b1h) + v(b1l))/v(vdd) - 1

* ONE READING PER LEVEL
let levels = 40
let first_cycle = 7
let input_table = vector(levels)
let pins_table = vector(levels)
let decision_table = vector(levels)
let residue_table = vector(levels)
let reference_table = vector(levels)
let error_table = vector(levels)
let level = 0
while level < levels
  let cycle = first_cycle + level
  meas tran t_sample when v(p1e)=v(half) fall=$&cycle
  meas tran t_hold when v(p2)=v(half) rise=1 from=$&t_sample
  meas tran t_next when v(p2e)=v(half) fall=1 from=$&t_hold
  let t_read = t_hold + 31n
  if t_next < t_read
    let t_read = t_next
  end
  meas tran vin_s find vin at=$&t_sample
  meas tran vpins_s find vpins at=$&t_sample
  meas tran res_r find res at=$&t_read
  meas tran vref_r find vref at=$&t_read
  meas tran d_r find decision at=$&t_read
  let input_table[level] = vin_s
  let pins_table[level] = vpins_s
  let decision_table[level] = nint(d_r)
  let residue_table[level] = res_r
  let reference_table[level] = vref_r
  let error_table[level] = 1e3*(res_r - (2*vin_s - nint(d_r)*vref_r))
  let level = level + 1
end
let error_max_mv = vecmax(abs(error_table))
print error_max_mv

* TABLE
setplot new
let level = vector({$transient}.levels)
setscale level
let input = {$transient}.input_table
let pins = {$transient}.pins_table
let decision = {$transient}.decision_table
let residue = {$transient}.residue_table
let reference = {$transient}.reference_table
let error_mv = {$transient}.error_table
wrdata transfer.txt input pins decision residue reference error_mv
.endc
.end
