ITARO-FLIP hold-phase loop gains of stages 2 to 6 and common-mode loop gains of all six stages
.include $ROOT/spice/stage1.spice
.include $ROOT/spice/stage2.spice
.include $ROOT/spice/stage3.spice
.include $ROOT/spice/flash.spice

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vrefp refp 0 1.3
vrefn refn 0 0.5
vvcm vcm 0 0.9
vhi hi 0 {vdd}
vlo lo 0 0

* STAGE 1 HOLDS INTO STAGE 2
* Each circuit has its own bias_gen, so the four share only ideal sources. Clocks are static: the holding stage
* has its latch clock high (its comparators have decided) and the next stage tracks with its latch clock low.
iibias1 vdd ibias1 10u
xbias1 ibias1 ib1_1 ib2_1 vdd vdd vdd vdd vcmi1 vdd 0 bias_gen
xhold1 vcm vcm r1p r1n refp refn vcm vcmi1 lo hi lo hi lo hi ib1_1 q1h q1l vdd 0 stage1
xnext2 r1p r1n s2p s2n refp refn vcm vcmi1 hi lo hi lo hi lo ib2_1 n2h n2l vdd 0 stage2

* STAGE 2 HOLDS INTO STAGE 3
iibias2 vdd ibias2 10u
xbias2 ibias2 vdd ib2_2 ib3_2 vdd vdd vdd vcmi2 vdd 0 bias_gen
xhold2 vcm vcm r2p r2n refp refn vcm vcmi2 lo hi lo hi lo hi ib2_2 q2h q2l vdd 0 stage2
xnext3 r2p r2n s3p s3n refp refn vcm vcmi2 hi lo hi lo hi lo ib3_2 n3h n3l vdd 0 stage3

* STAGE 3 HOLDS INTO STAGE 4
* This circuit stands for stages 3, 4 and 5, which are the same cell with the same load and bias.
iibias3 vdd ibias3 10u
xbias3 ibias3 vdd vdd ib3_3 ib4_3 vdd vdd vcmi3 vdd 0 bias_gen
xhold3 vcm vcm r3p r3n refp refn vcm vcmi3 lo hi lo hi lo hi ib3_3 q3h q3l vdd 0 stage3
xnext4 r3p r3n s4p s4n refp refn vcm vcmi3 hi lo hi lo hi lo ib4_3 n4h n4l vdd 0 stage3

* STAGE 6 HOLDS INTO THE FLASH
iibias6 vdd ibias6 10u
xbias6 ibias6 vdd vdd vdd vdd vdd ib6_6 vcmi6 vdd 0 bias_gen
xhold6 vcm vcm r6p r6n refp refn vcm vcmi6 lo hi lo hi lo hi ib6_6 q6h q6l vdd 0 stage3
xflash r6p r6n refp refn vcm hi lo lo hi lo fh fm fl vdd 0 flash

* OPERATING POINT AIDS
* These are measurement aids for DC only. Each 1 GH inductor is a short at DC and 6 Gohm at 1 kHz, so it sets
* a node that has no DC path and is open in every AC sweep.
* Summing nodes in hold sit at vcmi, with half the output difference fed back (about the feedback factor), so an
* offset reaches the output as it would through the caps.
esum1p sum1p 0 value={v(vcmi1) + 0.5*(v(r1p) - v(r1n))}
esum1n sum1n 0 value={v(vcmi1) - 0.5*(v(r1p) - v(r1n))}
lsum1p sum1p xhold1.xp 1e9
lsum1n sum1n xhold1.xn 1e9
esum2p sum2p 0 value={v(vcmi2) + 0.5*(v(r2p) - v(r2n))}
esum2n sum2n 0 value={v(vcmi2) - 0.5*(v(r2p) - v(r2n))}
lsum2p sum2p xhold2.xp 1e9
lsum2n sum2n xhold2.xn 1e9
esum3p sum3p 0 value={v(vcmi3) + 0.5*(v(r3p) - v(r3n))}
esum3n sum3n 0 value={v(vcmi3) - 0.5*(v(r3p) - v(r3n))}
lsum3p sum3p xhold3.xp 1e9
lsum3n sum3n xhold3.xn 1e9
esum6p sum6p 0 value={v(vcmi6) + 0.5*(v(r6p) - v(r6n))}
esum6n sum6n 0 value={v(vcmi6) - 0.5*(v(r6p) - v(r6n))}
lsum6p sum6p xhold6.xp 1e9
lsum6n sum6n xhold6.xn 1e9

* Every cmc island is set to the switched-capacitor steady state, in which Cc holds vcm - vbpref.
ecmc1 cmc1 0 value={v(xhold1.vbpref) + (v(r1p) + v(r1n))/2 - 0.9}
lcmc1 cmc1 xhold1.cmc 1e9
ecmc2 cmc2 0 value={v(xhold2.vbpref) + (v(r2p) + v(r2n))/2 - 0.9}
lcmc2 cmc2 xhold2.cmc 1e9
ecmc3 cmc3 0 value={v(xhold3.vbpref) + (v(r3p) + v(r3n))/2 - 0.9}
lcmc3 cmc3 xhold3.cmc 1e9
ecmc6 cmc6 0 value={v(xhold6.vbpref) + (v(r6p) + v(r6n))/2 - 0.9}
lcmc6 cmc6 xhold6.cmc 1e9
ecmcnext2 cmcnext2 0 value={v(xnext2.vbpref) + (v(s2p) + v(s2n))/2 - 0.9}
lcmcnext2 cmcnext2 xnext2.cmc 1e9
ecmcnext3 cmcnext3 0 value={v(xnext3.vbpref) + (v(s3p) + v(s3n))/2 - 0.9}
lcmcnext3 cmcnext3 xnext3.cmc 1e9
ecmcnext4 cmcnext4 0 value={v(xnext4.vbpref) + (v(s4p) + v(s4n))/2 - 0.9}
lcmcnext4 cmcnext4 xnext4.cmc 1e9

* Latches are pinned, because gmin stepping otherwise ends on their metastable points. The holding stages keep
* the zero-input decision (upper comparator low, lower high, so D = 0 and the residue is zero), at their ports and
* in their StrongARMs. The tracking comparators hold a low output, which their gated decoders do not pass on.
lpin1h q1h 0 1e9
lpin1l q1l vdd 1e9
lpin2h q2h 0 1e9
lpin2l q2l vdd 1e9
lpin3h q3h 0 1e9
lpin3l q3l vdd 1e9
lpin6h q6h 0 1e9
lpin6l q6l vdd 1e9
lpin1hp xhold1.xcmph.outp 0 1e9
lpin1hn xhold1.xcmph.outn vdd 1e9
lpin1lp xhold1.xcmpl.outp vdd 1e9
lpin1ln xhold1.xcmpl.outn 0 1e9
lpin2hp xhold2.xcmph.outp 0 1e9
lpin2hn xhold2.xcmph.outn vdd 1e9
lpin2lp xhold2.xcmpl.outp vdd 1e9
lpin2ln xhold2.xcmpl.outn 0 1e9
lpin3hp xhold3.xcmph.outp 0 1e9
lpin3hn xhold3.xcmph.outn vdd 1e9
lpin3lp xhold3.xcmpl.outp vdd 1e9
lpin3ln xhold3.xcmpl.outn 0 1e9
lpin6hp xhold6.xcmph.outp 0 1e9
lpin6hn xhold6.xcmph.outn vdd 1e9
lpin6lp xhold6.xcmpl.outp vdd 1e9
lpin6ln xhold6.xcmpl.outn 0 1e9
lpinnext2h n2h 0 1e9
lpinnext2l n2l 0 1e9
lpinnext3h n3h 0 1e9
lpinnext3l n3l 0 1e9
lpinnext4h n4h 0 1e9
lpinnext4l n4l 0 1e9
lpinflashh fh 0 1e9
lpinflashm fm 0 1e9
lpinflashl fl 0 1e9

* INJECTION
* Each loop is read without a break, between the summing nodes (differential) or cmc (common mode) and the
* outputs. A current into the first net gives the forward gain, one into the outputs gives the return path, and
* minus their product is the loop gain of the network reduced to those two nets. A Tian break at the OTA gates
* gives the same differential margin within 0.7 degrees and a common-mode margin 4 to 6 degrees higher.
ixp1 0 xhold1.xp dc 0 ac 0
ixn1 0 xhold1.xn dc 0 ac 0
iop1 0 r1p dc 0 ac 0
ion1 0 r1n dc 0 ac 0
icm1 0 xhold1.cmc dc 0 ac 0
ixp2 0 xhold2.xp dc 0 ac 0
ixn2 0 xhold2.xn dc 0 ac 0
iop2 0 r2p dc 0 ac 0
ion2 0 r2n dc 0 ac 0
icm2 0 xhold2.cmc dc 0 ac 0
ixp3 0 xhold3.xp dc 0 ac 0
ixn3 0 xhold3.xn dc 0 ac 0
iop3 0 r3p dc 0 ac 0
ion3 0 r3n dc 0 ac 0
icm3 0 xhold3.cmc dc 0 ac 0
ixp6 0 xhold6.xp dc 0 ac 0
ixn6 0 xhold6.xn dc 0 ac 0
iop6 0 r6p dc 0 ac 0
ion6 0 r6n dc 0 ac 0
icm6 0 xhold6.cmc dc 0 ac 0

.save v(r1p) v(r1n) v(xhold1.cmc)
.save v(r2p) v(r2n) v(xhold2.xp) v(xhold2.xn) v(xhold2.cmc)
.save v(r3p) v(r3n) v(xhold3.xp) v(xhold3.xn) v(xhold3.cmc)
.save v(r6p) v(r6n) v(xhold6.xp) v(xhold6.xn) v(xhold6.cmc)

.control
* Every sweep finds its own operating point by gmin stepping from a zero start. A failed plain Newton attempt
* first leaves a state from which dynamic gmin stepping fails too, and true gmin stepping then takes tens of seconds.
option noopiter

* DIFFERENTIAL, AMPLIFIER SIDE
alter @ixp2[acmag] = 1
alter @ixn2[acmag] = -1
alter @ixp3[acmag] = 1
alter @ixn3[acmag] = -1
alter @ixp6[acmag] = 1
alter @ixn6[acmag] = -1
ac dec 20 1k 3g
foreach k 2 3 6
  let gain$k = (v(r{$k}p) - v(r{$k}n))/(v(xhold{$k}.xp) - v(xhold{$k}.xn))
end

* DIFFERENTIAL, FEEDBACK SIDE
alter @ixp2[acmag] = 0
alter @ixn2[acmag] = 0
alter @ixp3[acmag] = 0
alter @ixn3[acmag] = 0
alter @ixp6[acmag] = 0
alter @ixn6[acmag] = 0
alter @iop2[acmag] = 1
alter @ion2[acmag] = -1
alter @iop3[acmag] = 1
alter @ion3[acmag] = -1
alter @iop6[acmag] = 1
alter @ion6[acmag] = -1
ac dec 20 1k 3g
foreach k 2 3 6
  let beta$k = (v(xhold{$k}.xp) - v(xhold{$k}.xn))/(v(r{$k}p) - v(r{$k}n))
end

* COMMON MODE, LOAD GATE SIDE
alter @iop2[acmag] = 0
alter @ion2[acmag] = 0
alter @iop3[acmag] = 0
alter @ion3[acmag] = 0
alter @iop6[acmag] = 0
alter @ion6[acmag] = 0
alter @icm1[acmag] = 1
alter @icm2[acmag] = 1
alter @icm3[acmag] = 1
alter @icm6[acmag] = 1
ac dec 20 1k 3g
foreach k 1 2 3 6
  let cmgain$k = ((v(r{$k}p) + v(r{$k}n))/2)/v(xhold{$k}.cmc)
end

* COMMON MODE, SENSE SIDE
alter @icm1[acmag] = 0
alter @icm2[acmag] = 0
alter @icm3[acmag] = 0
alter @icm6[acmag] = 0
alter @iop1[acmag] = 1
alter @ion1[acmag] = 1
alter @iop2[acmag] = 1
alter @ion2[acmag] = 1
alter @iop3[acmag] = 1
alter @ion3[acmag] = 1
alter @iop6[acmag] = 1
alter @ion6[acmag] = 1
ac dec 20 1k 3g
foreach k 1 2 3 6
  let cmsense$k = v(xhold{$k}.cmc)/((v(r{$k}p) + v(r{$k}n))/2)
end

* DIFFERENTIAL MARGINS
* A loop that never crosses 0 dB in the sweep reads -999.
foreach k 2 3 6
  let loop = -1*ac1.gain$k*ac2.beta$k
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  let pm_stage{$k}_deg = -999
  if loop_db[0] > 0
    if loop_db[length(loop_db) - 1] < 0
      meas ac phase_stage{$k}_deg find loop_deg when loop_db=0
      let pm_stage{$k}_deg = phase_stage{$k}_deg + 180
    end
  end
end
let pm_stage4_deg = pm_stage3_deg
let pm_stage5_deg = pm_stage3_deg
let pm_min_deg = pm_stage2_deg
if pm_stage3_deg < pm_min_deg
  let pm_min_deg = pm_stage3_deg
end
if pm_stage6_deg < pm_min_deg
  let pm_min_deg = pm_stage6_deg
end

* COMMON-MODE SIGN, THEN MARGINS
* The loop must be negative at 1 kHz (positive real return ratio) before its margin means anything.
let cm_dc_sign_ok = 1
foreach k 1 2 3 6
  let loop = -1*ac3.cmgain$k*cmsense$k
  let loop_re = real(loop)
  if loop_re[0] <= 0
    let cm_dc_sign_ok = 0
  end
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  let cm_pm_stage{$k}_deg = -999
  if loop_db[0] > 0
    if loop_db[length(loop_db) - 1] < 0
      meas ac cm_phase_stage{$k}_deg find loop_deg when loop_db=0
      let cm_pm_stage{$k}_deg = cm_phase_stage{$k}_deg + 180
    end
  end
end
let cm_pm_stage4_deg = cm_pm_stage3_deg
let cm_pm_stage5_deg = cm_pm_stage3_deg
let cm_pm_min_deg = cm_pm_stage1_deg
if cm_pm_stage2_deg < cm_pm_min_deg
  let cm_pm_min_deg = cm_pm_stage2_deg
end
if cm_pm_stage3_deg < cm_pm_min_deg
  let cm_pm_min_deg = cm_pm_stage3_deg
end
if cm_pm_stage6_deg < cm_pm_min_deg
  let cm_pm_min_deg = cm_pm_stage6_deg
end
if cm_dc_sign_ok < 1
  let cm_pm_min_deg = -999
end

print pm_stage2_deg pm_stage3_deg pm_stage4_deg pm_stage5_deg pm_stage6_deg pm_min_deg
print cm_pm_stage1_deg cm_pm_stage2_deg cm_pm_stage3_deg cm_pm_stage4_deg cm_pm_stage5_deg cm_pm_stage6_deg
print cm_dc_sign_ok cm_pm_min_deg
.endc
.end
