ITARO-FLIP stage 1 hold-phase loop gain, loaded by stage 2
* Clocks are static in the hold configuration of stage 1 (p2 high), so stage 2 samples. The summing nodes and the
* CMFB island have no DC path in hold, so each gets one through 1 GH that sets the operating point and is open in
* AC. Stage 1's decisions are pinned the same way to D = 0,
* because a latch left to the operating point can settle half way and leave the DAC switches half on.
* The loop is read at the OTA's gates: a differential current at the summing nodes gives the amplifier's gain
* (output over input), one at the outputs gives the feedback factor, and their product is the return ratio.
.include $ROOT/spice/stage1.spice
.include $ROOT/spice/stage2.spice

* SUPPLY, REFERENCES AND BIAS
vdd vdd 0 {vdd}
vrefp refp 0 1.3
vrefn refn 0 0.5
vvcm vcm 0 0.9
iibias vdd ibias 10u
xbias ibias ib1 ib2 ib3 ib4 ib5 ib6 vcmi vdd 0 bias_gen
vib3 vdd ib3 0
vib4 vdd ib4 0
vib5 vdd ib5 0
vib6 vdd ib6 0

* STATIC HOLD PHASE
vhi hi 0 {vdd}
vlo lo 0 0
xs1 vcm vcm r1p r1n refp refn vcm vcmi lo hi lo hi lo lo ib1 q1h q1l vdd 0 stage1
xs2 r1p r1n r2p r2n refp refn vcm vcmi hi lo hi lo hi lo ib2 q2h q2l vdd 0 stage2
cl2p r2p 0 150f
cl2n r2n 0 150f

* OPERATING POINT
lxp xs1.xp vcmi 1e9
lxn xs1.xn vcmi 1e9
ecm cmset 0 value={v(xs1.vbpref) + 5*((v(r1p) + v(r1n))/2 - 0.9)}
lcm cmset xs1.cmc 1e9
ecm2 cmset2 0 value={v(xs2.vbpref) + 5*((v(r2p) + v(r2n))/2 - 0.9)}
lcm2 cmset2 xs2.cmc 1e9
lq1h q1h 0 1e9
lq1l q1l vdd 1e9

* INJECTION
ixp 0 xs1.xp dc 0 ac 0
ixn 0 xs1.xn dc 0 ac 0
iop 0 r1p dc 0 ac 0
ion 0 r1n dc 0 ac 0

.control
* Plain Newton fails at -40 C on nodes between off devices and leaves a state that gmin stepping cannot leave.
option noopiter
op
let tail_op = v(vdd) - v(xs1.xota.tail)

alter @ixp[acmag] = 1
alter @ixn[acmag] = -1
ac dec 40 1k 3g
let gain = (v(r1p) - v(r1n))/(v(xs1.xp) - v(xs1.xn))

alter @ixp[acmag] = 0
alter @ixn[acmag] = 0
alter @iop[acmag] = 1
alter @ion[acmag] = -1
ac dec 40 1k 3g
let beta = (v(xs1.xp) - v(xs1.xn))/(v(r1p) - v(r1n))
let loop = -1*ac1.gain*beta
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let gain_db = db(ac1.gain)
meas ac a0_db find gain_db at=1k
meas ac ugf when loop_db=0
meas ac phase_ugf find loop_deg when loop_db=0
let pm_deg = phase_ugf + 180
let ugf_mhz = ugf/1e6
let tail_vsd_v = op1.tail_op
print pm_deg ugf_mhz a0_db tail_vsd_v
.endc
.end
