ITARO-FLIP first-stage residue after full-scale input steps
* The input alternates between +0.79 V and -0.79 V differential every period, so each hold phase starts from the
* shorted outputs and swings to a 0.78 V residue of alternating sign. The error is read 31 ns after the hold phase
* rises, or at the fall of p2e (stage 2 samples) if that is earlier. The ideal residue takes the driven input and
* the driven references, because the converter's own kick through 200 ohm is part of its error; that kick at the
* pins is printed on its own.
* The margin is below a millivolt at some corners, so the deck runs at reltol 1e-4 with a 0.1 ns step cap.
.include $ROOT/spice/stage1.spice
.include $ROOT/spice/stage2.spice

.param period={1/15meg}
.param tclk=20n
.param swing=0.395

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

* INPUT STEPS, MID HOLD PHASE
vinp inp_s 0 pulse({0.9-swing} {0.9+swing} {tclk+0.75*period} 1n 1n {period-1n} {2*period})
rinp inp_s inp 200
vinn inn_s 0 pulse({0.9+swing} {0.9-swing} {tclk+0.75*period} 1n 1n {period-1n} {2*period})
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
* Stages 3 to 6, the flash and the clock wiring, lumped, so the phases keep the converter's edges.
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
.option reltol=1e-4
.tran 0.1n {tclk+8.5*period} uic

.control
run
let res = v(r1p) - v(r1n)
let vin = v(inp_s) - v(inn_s)
let vpins = v(inp) - v(inn)
let vref = v(refp_s) - v(refn_s)
let decision = (v(b1h) + v(b1l))/v(vdd) - 1
foreach cycle 7 8
  meas tran t_sample when v(p1e)=v(half) fall=$cycle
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
  let error_mv = 1e3*abs(res_r - (2*vin_s - nint(d_r)*vref_r))
  let kick_mv = 1e3*abs(vpins_s - vin_s)
  let hold_window_ns = 1e9*(t_next - t_hold)
  print error_mv kick_mv hold_window_ns
end
.endc
.end
