ITARO-FLIP flash thresholds behind stage 6, by successive approximation on stage 6's input
* Three searches take turns, one a cycle: the one for fh holds stage 6 near +0.6 V (D = +1, residue near
* +0.4 V), fm near 0 and fl near -0.6 V. Each search is stepped after its flash decision and its input is
* applied while stage 6 next samples. A threshold is stage 6's differential residue at the fall of p1e in
* the search's last decision, which the five halving steps from 16 mV leave within 2 mV of the crossing.
* Each search reaches +-64 mV of residue, past the +-50 mV limit.
.include $ROOT/spice/stage3.spice
.include $ROOT/spice/flash.spice

.param period={1/15meg}
.param tclk=20n
.param firststep=0.016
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
vib1 vdd ib1 0
vib2 vdd ib2 0
vib3 vdd ib3 0
vib4 vdd ib4 0
vib5 vdd ib5 0

* REST OF THE CONVERTER'S CLOCK LOAD
* Stages 1 to 5 and the trunk wiring of itaro_flip, from the charge that each clock edge delivers to them in a
* 16-cycle converter slice at tt (schematic).
cp1 p1 0 1407f
cp1b p1b 0 977f
cp1e p1e 0 109f
cp2 p2 0 1200f
cp2b p2b 0 793f
cp2e p2e 0 87f
cl1 l1 0 156f
cl2 l2 0 114f

* SEARCH
* Search j is stepped in the cycles k with k mod 3 = j, from cycle firstcycle on.
.func cycle() {floor((time - tclk)/period)}
.func mine(j) {(cycle() - 3*floor(cycle()/3)) == j ? 1 : 0}
.func step() {firststep*pow(0.5, floor((cycle() - firstcycle)/3))}
vwindow window 0 pulse(0 1 {tclk+firstcycle*period+38n} 1n 1n 8n {period})
chigh high 0 1p
rhigh high 0 1T
bhigh 0 high i={v(window)*mine(2)*1p/9n*step()*(v(fh) > v(vdd)/2 ? -1 : 1)}
cmid mid 0 1p
rmid mid 0 1T
bmid 0 mid i={v(window)*mine(0)*1p/9n*step()*(v(fm) > v(vdd)/2 ? -1 : 1)}
clow low 0 1p
rlow low 0 1T
blow 0 low i={v(window)*mine(1)*1p/9n*step()*(v(fl) > v(vdd)/2 ? -1 : 1)}

* STAGE 6 INPUT
* The input for the decision of cycle m is applied 3 ns into the p2 of cycle m - 1.
.func applied(j) {(floor((time - tclk - period/2 - 3n)/period) + 1) - 3*floor((floor((time - tclk - period/2 - 3n)/period) + 1)/3) == j ? 1 : 0}
bin in_s 0 v={applied(2)*(0.6 + v(high)) + applied(0)*v(mid) + applied(1)*(-0.6 + v(low))}
bdrivep inp_s 0 v={0.9 + v(in_s)/2}
bdriven inn_s 0 v={0.9 - v(in_s)/2}
rinp inp_s r5p 200
rinn inn_s r5n 200

* STAGE 6 AND THE FLASH
xs6 r5p r5n r6p r6n refp refn vcm vcmi p2 p2b p2e p1 p1b l2 ib6 b6h b6l vdd 0 stage3
xfl r6p r6n refp refn vcm p1e p1eb p2 p2b l1 fh fm fl vdd 0 flash

.control
save v(r6p) v(r6n) v(p1e) v(fh) v(fm) v(fl) v(vdd) v(high) v(mid) v(low)
tran 2n 1325n uic
let h = 0.5*v(vdd)
meas tran t_high when v(p1e)=h fall=1 from=1173n
meas tran t_mid when v(p1e)=h fall=1 from=1240n
meas tran t_low when v(p1e)=h fall=1 from=1307n
meas tran residue_high find v(r6p) at=t_high
meas tran residue_high_n find v(r6n) at=t_high
meas tran residue_mid find v(r6p) at=t_mid
meas tran residue_mid_n find v(r6n) at=t_mid
meas tran residue_low find v(r6p) at=t_low
meas tran residue_low_n find v(r6n) at=t_low
let threshold_high_mv = (residue_high - residue_high_n)*1000
let threshold_mid_mv = (residue_mid - residue_mid_n)*1000
let threshold_low_mv = (residue_low - residue_low_n)*1000
let error_high = abs(threshold_high_mv - 400)
let error_mid = abs(threshold_mid_mv)
let error_low = abs(threshold_low_mv + 400)
let flash_error_mv = error_high
if error_mid > flash_error_mv
  let flash_error_mv = error_mid
end
if error_low > flash_error_mv
  let flash_error_mv = error_low
end
print threshold_high_mv threshold_mid_mv threshold_low_mv flash_error_mv
.endc
.end
