ITARO-FLIP hold-phase output noise of one stage, loaded by its next stage
* model/characterise.py fills in the fields between at signs and runs this deck once for each of stage1, stage2
* and stage3. No KLU here, because it breaks .noise.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/stage2.spice
.include @ROOT@/spice/stage3.spice

* SUPPLY, REFERENCES AND BIAS
vdd vdd 0 {vdd}
vrefp refp 0 1.3
vrefn refn 0 0.5
vvcm vcm 0 0.9
vhi hi 0 {vdd}
vlo lo 0 0
vnoise noise_in 0 dc 0 ac 1
iibias vdd ibias 10u
* Stage 1 takes the 10 uA output ib1, the others 5 uA ones.
xbias ibias @BIAS@ vcmi vdd 0 bias_gen

* STATIC HOLD PHASE
* The latch clock of the holding stage is low, which keeps its StrongARMs in precharge rather than on a
* metastable point. In hold its comparators touch only the stage input, which is tied to vcm here.
xhold vcm vcm rp rn refp refn vcm vcmi lo hi lo hi lo lo ibhold qh ql vdd 0 @HOLD@
xnext rp rn sp sn refp refn vcm vcmi hi lo hi lo hi lo ibnext nh nl vdd 0 @NEXT@
clp sp 0 150f
cln sn 0 150f

* OPERATING POINT AIDS
* The summing nodes and the cmc islands have no DC path in this state. Each gets its level through 1 Gohm, which
* sets the operating point and stays out of the band: its pole lies below 1 kHz, so its noise and its feedback
* are gone by 100 kHz. A larger resistor would lose its level to the kit's junction gmin.
* The summing nodes take half the output difference back, about the feedback factor, so a mismatch offset leaves
* the outputs in range as the caps would.
esump sump 0 value={v(vcmi) + 0.5*(v(rp) - v(rn))}
esumn sumn 0 value={v(vcmi) - 0.5*(v(rp) - v(rn))}
rsump sump xhold.xp 1G
rsumn sumn xhold.xn 1G

* Every cmc island is set to the switched-capacitor steady state, in which Cc holds vcm - vbpref.
ecmc cmc 0 value={v(xhold.vbpref) + (v(rp) + v(rn))/2 - 0.9}
rcmc cmc xhold.cmc 1G
ecmcnext cmcnext 0 value={v(xnext.vbpref) + (v(sp) + v(sn))/2 - 0.9}
rcmcnext cmcnext xnext.cmc 1G

* Decisions are pinned, because gmin stepping otherwise ends on the output latches' metastable points. The
* holding stage keeps D = 0 (upper comparator low, lower high), the tracking one a low output.
rpinh qh 0 1
rpinl ql vdd 1
rpinnexth nh 0 1
rpinnextl nl 0 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Plain Newton fails at -40 C on nodes between off devices, as in the loops bench.
option noopiter
op
echo "operating_point = $&v(rp) $&v(rn)"
noise v(rp, rn) vnoise dec @POINTS@ @FSTART@ @FSTOP@
setplot noise1
wrdata @DATA@ onoise_spectrum
setplot noise2
echo "onoise_total = $&onoise_total"
.endc
.end
