Design notes
============

Each entry is a failure met while building the converter, with its cause and the fix. Figures are from the
schematic, in the scratch or project bench named, except where an entry says that stage 1 was extracted from its
layout.

Clock generator and switches
----------------------------

- **Early lead too long.** The first clock generator gave p1e a 0.9 ns lead over p1, because the lightly loaded
  p1e driver was 0.35 ns faster than the heavily loaded p1 driver. The lead is now set by its own delay chain plus
  the driver difference, with the chain's length tuned so the lead stays within 0.3 to 0.6 ns at every corner.
- **Lead floor lost after a load change.** When the comparator moved its track-switch drive inside the cell, the
  p1 and p1b loads fell by a quarter and the lead at ff_cold dropped to 0.300 ns. The lead chain was re-centred
  (L from 0.29 to 0.31 um) and the drivers were scaled to the new loads.
- **Complement skew at ss_cold.** The p1b driver ran late at ss_cold, where the PMOS devices are weakest. Its last
  stage now has a P/N ratio of 2.6.
- **Early phase rose too soon.** p1e rose 0.1 ns before p1. Halving the pull-down of the early NAND brought the two
  rising edges within 25 ps.
- **Early lead lost to the comparators' buffers.** Each comparator now buffers its early phase with a 2/4 um
  inverter, which took p1e to about 130 fF and p2e to about 105 fF, twice the old load. The lead fell to
  0.263 ns at ff_cold, and p1e rose 93 ps after p1 at tt. The last two stages of the early-phase drivers are
  now twice as wide. With the loads measured in a converter slice lumped on a clock_gen alone, the lead is 0.31
  to 0.53 ns, the gap 0.80 to 1.33 ns, the rising edges within 36 ps and the hold window at least 31.4 ns over
  the four corners. The converter slices read leads of 0.40 to 0.42 ns at tt, 0.45 to 0.47 ns at ss_cold and
  0.31 to 0.33 ns at ff_cold, where the margin to the 0.3 ns floor is only 8 ps, as before the change.
- **Latch clock ahead of the comparator.** Without the comparators' kickback capacitors l1 and l2 lost about
  45 % of their load, and lat rose 0.47 ns (l1) and 0.40 ns (l2) after the early phase at tt, before the
  comparators' bottom plates had reached vss (about 0.45 ns). In a converter slice with an earlier buffer sizing,
  the stage-2 comparator's top-plate difference at lat was still 33 mV (about 50 mV input referred) from its
  settled value at 570 mV of input. The first inverter of each latch chain is longer (L of 1.1 um for l1 and
  1.2 um for l2, which carries six comparators to l1's nine). lat now rises 0.62 to 0.65 ns after the early phase
  at tt and 0.80 to 0.84 ns at ss_cold (slices and clock deck), and 0.49 to 0.51 ns at ff_cold (clock deck).
- **refn DAC switch at ss_hot.** A 4 um nfet_01v8 read 510 ohm at ss_hot, because a fully-on switch is worst hot,
  not cold. It is now 6 um (331 ohm).
- **ngspice control language.** ``pi`` and ``max()`` do not exist in a control block, a ``save`` list hides AC
  vectors, and ``let`` vectors are lost after each ``ac`` run. The switch bench uses numeric constants, ``vecmax``,
  and keeps its loop state in ``set`` variables.
- **Switch load on the OTAs.** The switches sized from the ss_cold Ron sweep put 1.3 to 1.45 pF on each ota1 output
  (own flip and reset switches plus stage 2's input switches, measured by AC at 0.9 V), against the 0.2 to 0.3 pF
  first assumed. Most of it is the gate-to-channel capacitance of the switches that are on. The OTA loads were
  re-estimated with these figures.
- **Tracking dead band at ss_cold.** Near 1.0 V at ss_cold neither device of a transmission gate is well on
  (155 kohm um at 1.02 V against 1.07 kohm um at 0.5 V), and the tracking delay there is about three times Ron C.
  The stage-1 input network's delay spread over 0.5 to 1.3 V (``switches``, row tracking_spread, 50 ps) took three
  recorded attempts:

  1. Wider switches barely help, because each micrometre adds about 2.3 fF of its own junction and overlap
     capacitance to the bottom plate: 1.5 times the width cut the spread only from 557 to 489 ps.
  2. The dead band comes from both thresholds with their body effect (0.79 V and 1.10 V at 0.9 V of source-body
     bias). A single 180 um gate on 200 fF spread by 407 ps with its bodies on the rails and by 44 ps with its bodies
     on the input (scratch AC bench, ss_cold). The input devices now sit in wells of their own, the NMOS in a p-well
     isolated by deep n-well, and small switches tie each body to the input on ps and to its rail on ph, because in
     hold a body left on the input would forward bias the junction on a bottom plate driven to a reference. The
     spread fell to 63.0 ps at ss_cold (16.3 ps at tt). The converter at ss_cold with the input at bin 31 of 64
     (7.27 MHz, a scratch copy of ``adc``) read 50.85 dB SNDR and 56.0 dB SFDR against 45.76 dB and 49.9 dB with
     the first cut's switches. Estimated well capacitance (60 fF a well) moved the spread by 0.07 ps. Wider NMOS
     did not help (62.1 ps at 1.5 times, 62.8 ps at twice), wider PMOS did (50.8 ps at 1.5 times, 44.6 ps at
     twice), because the delay peaks at 1.06 V where the PMOS is just turning on.
  3. Body ties with the input PMOS at twice the NMOS width: 44.6 ps at ss_cold (row met) and 9.8 ps at tt. The
     converter at ss_cold, bin 31, read 49.60 dB SNDR and 55.98 dB SFDR. The 1.25 dB below attempt 2 lies inside
     the scatter of a 64-point record (an ideal quantizer reads 47.7 to 51.0 dB on it), and the SFDR is the same,
     so this design was kept. It adds about 450 fF to p1b, so the p1b driver's two stages were widened by 1.36
     times, which brought the p1b edge back within 15 ps of p1 at every corner (it lagged by up to 52 ps).

Amplifiers, common-mode feedback and bias
-----------------------------------------

- **Mirror mismatch from nf.** Mirrors drawn with ``nf`` against single-finger references were off by up to 26 %,
  because the kit's threshold shift depends on the total width. Every mirror is now built from identical unit
  instances multiplied with ``mult`` and ``m``, so the ratios are exact.
- **Triode-resistor midpoint for the first-stage common mode.** A midpoint of about 1 Mohm between the first-stage
  outputs was slow (30 to 90 ns) and nonlinear under large swings, so the sample and hold phases needed different
  cmc levels and the switched-capacitor divider turned that into 50 to 150 mV of output common-mode error. The
  first stage now senses its outputs with one second-stage unit on each side, feeding the PMOS diode that also
  gives vbpref, so the sum of the second-stage currents is held constant.
- **Fixture cap ratio.** Cs and Cf of different MIM sizes gave +-3 mV of false residue error across cap corners in
  the OTA fixture. Cf is built from two Cs units, as in caps1 to caps3.
- **Residue memory from the output short.** The output short leaves about 0.25 V between the first-stage outputs
  at the sampling edge, and the input pair's gate-drain capacitance carries it into the sampled charge, about
  3 mV of error that depends on the previous residue. Off PMOS devices cross-connected across the pair cancel
  most of it.
- **Miller zero resistor over corners.** An nfet_01v8 with its gate on vdd varied 3 to 4 times over corners and
  was nearly off at ss_cold. It is now an nfet_01v8_lvt, and with wider ota2 and ota3 the ss_cold phase margin
  went from 52 to 78 degrees.
- **ngspice switches in AC.** ngspice ``sw`` switches are open in an AC analysis, so the OTA fixture uses MOS
  switches.
- **Common-mode offset in hold.** The first converter run at tt read 9.7 mV of common-mode error, all of it at the
  end of the hold phase of the ota3 stages (+8 to +9.5 mV, against +2 to +4 mV at the end of the sample phase).
  When ps falls, the refresh switch that joins Cr to cmc releases half its channel charge onto cmc, and on that
  node the charge moves the output common mode by Q/Cc, largest where Cc is smallest (50 fF in cmfb3). A dummy
  switch of the combined half-width on psb, with source and drain on cmc, takes the charge back: the hold-phase
  error of a stage 3 fell to 2.4 to 3.5 mV at tt and stays within 4.7 mV at the other corners (scratch bench of
  two stage3 cells, schematic).

- **Output common mode set by a replica.** Each OTA's output common mode settled at vcm plus the difference
  between vbpref, made by a diode carrying the first-stage sense current, and the gate voltage that its
  second-stage sources needed. The switched-capacitor network passes that difference to the outputs unchanged,
  so a width trim (4.6 um against 5) set the nominal, and the sense units, the diode and the sources set the
  mismatch. The ``common_mode`` bench read 20.1 mV worst of 30 samples at tt, with 20 samples over 10 mV; the
  sense units (3 mV threshold sigma in ota2 and ota3) and the diode (2.7 mV) were the largest terms. vbpref is
  now made by a follower of cmc inside each OTA, so Cr is refreshed to the level that the sources actually need,
  and the sense diode sits on an internal node that serves only the first-stage loop. Xsensed and the sources
  no longer move the common mode (below 0.1 mV per mV of threshold shift), and the same bench reads 13.1 mV.
- **Follower stuck at start-up.** The first follower had no bleed current. At power-up cmc starts high, its
  input device is off, and each refresh pumped Cr's charge into vbpref until vbpref sat above the range of the
  NMOS refresh switch; the outputs stayed near ground for the whole run. Matched bleeds from vg on both follower
  nodes now pull vbpref down to where the output device carries the bleed current. Being matched, they leave
  the follower balanced once the input device conducts.
- **Follower offset at ss_cold.** The follower's input device drains into the mirror diode (0.75 V at ss_cold)
  and its output device into vbpref (0.47 V). The 0.3 V of drain difference gave 2.2 mV of static common-mode
  offset at ss_cold with bleeds of L = 1 um, and 1.5 mV with bleeds of L = 4 um (operating point of a stage
  holding into the next, scratch bench, schematic). It is why the ``common_mode`` bench reads 3.9 mV at ss_cold
  against 1.2 mV at tt.
- **Common mode in hold under mismatch.** In the sample phase the output short drives the last residue through
  the Miller capacitors onto the first-stage outputs, which stay apart by up to 0.25 V (see the residue memory
  entry above). Mismatched sense units and drivers weigh that split differently, so the sources need a slightly
  different cmc in sample and in hold. cmc floats in hold, so the change reaches the outputs multiplied by the
  ratio of all capacitance on cmc to 2Cc, about three in stage 3. With a 1 mV threshold shift in one sense unit
  the hold-phase common mode moves by 0.6 to 0.8 mV, against 0.2 mV in the sample phase (``common_mode`` bench
  with one gate shifted, schematic). Doubling Cc and Cr in cmfb2 and cmfb3 and using two sense units a side in
  ota2 and ota3 brought the hold-phase sigma of stage 3 from 6.0 to 4.0 mV. In scratch runs, four sense units a
  side with Cc of 225 fF in cmfb1 and cmfb2 and 150 fF in cmfb3 brought the worst of 30 samples to 8.8 mV, but
  cut the stage-3 phase margin at ff_cold to 60.3 degrees and raised the ff_cold residue to 3.21 mV. Four sense
  units a side with the present Cc still cut that margin to 61.1 degrees, so neither was kept.
  The hold-phase error needs common-mode loop gain in hold, which the switched-capacitor loop alone does not
  give.
- **Integrating common-mode amplifiers.** Two scratch versions with gain in the loop were tried and dropped. A
  PMOS-input amplifier driving the source gates from a separate sense node needed Miller capacitors to the
  outputs, reached only 22 to 38 degrees of common-mode margin at 15 MHz (tt), and with its speed lowered for
  margin left a slow tail after each phase edge, 5.9 mV at the phase ends. An amplifier holding cmc at vbpref
  through a quarter of the sources worked at the operating point (within 0.4 mV) but, with the 1.25 uA that
  the tail headroom at ss_cold allows, its output slewed from 1.35 V for eight cycles after start-up.
- **First-stage short while sampling.** With the sense units and the follower in place, the hold-phase common
  mode still carried the mismatch of the sense units and drivers, weighted by the split that the output short
  leaves between the first-stage outputs. A small NMOS switch on ps now shorts d1 and d2 while the stage samples,
  so the split, and with it the difference between the cmc that the sample and hold phases need, is near zero
  when the hold phase starts. The ``common_mode`` bench's worst of 30 samples at tt went from 13.1 mV to 3.6 mV.
  The nominal figure at ss_cold rose from 3.9 to 5.1 mV, because at -40 C the short's on-resistance leaves the
  follower's offset to set the level alone.
- **Later-stage margin with the new comparator load.** The top-plate sampled comparators load stages 2 to 6 more
  than the first ones did, and with the first-stage short the ``loops`` bench read 60.8 degrees for stages 3 to 5
  at ff_cold, 0.8 degree above the limit. The Miller capacitors of ota2 (0.23 to 0.28 pF) and ota3 (0.17 to 0.22 pF) were raised; the
  bench now reads 72.1 degrees at tt and 68.2 degrees at ff_cold (stage 2 the lowest), and the common-mode margin
  at least 84 degrees. The residue bench reads 0.69 mV at tt and 0.72 mV at ff_cold with these cells.
- **Sense units of one wide device.** Sense units drawn as one 10 um device in place of four 2.5 um units moved
  cmc by 18 mV, for the same width-dependent threshold as in the mirror entry above. They are units of the
  driver width, multiplied with ``mult`` and ``m``.

Comparator
----------

- **Track-switch charge when pt falls.** The charge of the 37 um track switch lands on the floating bottom plate
  and depends on the input level. It moved the threshold by -12 mV with 1 ns clock edges, and by -52 mV with
  0.15 ns edges when pt fell before the latch clock. The first cut therefore kept the track switches closed
  until the StrongARM had decided, which let the input move under the decision (next entry).
- **Decisions on a moving input.** With its track switches closed until the decision and a latch clock that
  followed the early phase, the first-cut comparator decided 0.3 to 0.8 ns after the main phase fell, when the
  flip switches of the stage before and the stage's own input switches had already opened (finding R12 of the
  design review). In a 16-cycle slice of the converter (-1 dBFS at bin 19 of 64, cycles 10 to 14) the
  bottom-plate difference moved between the fall of the early phase and the decision by up to 137 mV in stage 2,
  73 mV in stage 6, 28 mV in stage 1 and 17 mV in the flash at tt, and by up to 51 mV in stage 1 and 28 mV in
  the flash at ss_cold. The comparator is now sampled on its top plates at the early phase (next entry). In the
  same slice its top plates open 88 to 94 ps after the early phase falls at tt and 108 to 118 ps at ss_cold, which
  is 309 to 361 ps before the main phase falls. After that the input still moves by up to 266 mV on the stage-1
  pins and 216 mV on r1 before the main phase falls, and all 35 decisions at each corner follow the input at the
  early edge. The decision comes 100 to 210 ps after lat at tt and 145 to 245 ps at ss_cold, at least 0.6 ns
  before the next hold phase. A slice at ff_cold gives 72 to 76 ps, 233 to 262 ps before the main phase, all 35
  decisions right and at least 0.4 ns to the next hold phase. The adc bench at tt reads 49.5 dB of SNDR
  against 48.4 dB with the first-cut comparator (``signoff sim``, schematic).
- **Track-switch charge with an early release.** Opening the 33 um track switches on the early phase and
  latching on the held bottom-plate charge was tried first. Their charge on a bottom node of about 50 fF moved
  the bottom-plate difference by 112 mV at 200 mV of input at tt. Half-size dummy switches on the opposite clock
  left 11 mV at 200 mV and 33 mV at 400 mV, with a curvature that changed with level, too much for the flash
  (one comparator behind clock_gen, scratch bench). The comparator is now bottom-plate sampled like the MDAC. The
  top plates sit on vdd while the bottom plates track, open first on a local buffer of the early phase, and only
  then do the bottom plates go to vss and Cth to its compare level. The track switches' charge lands on nodes
  that are driven afterwards, so it does not reach the sampled charge. The cell lost the decision-gated release
  logic, the kickback capacitors and the dual output drivers, and has 43 MOSFETs against 57.
- **Top plates opened after the track switches.** With a 1/2 um first buffer the top-plate switch gates took
  0.19 ns to rise at tt, and the track NMOS began to turn off before the top plates were free. The first buffer
  is 2/4 um and the second has a weak pull-down (2 um against 6 um), so en falls only once x is near vdd.
- **StrongARM decided against its input.** With the kickback capacitors still on lat, the held top plates sat
  near 1.25 V when lat rose. The input pair then pulled xp and xn close to ground before the latch regenerated,
  and near the threshold the decision followed the coupling of the falling sources instead of the input: at
  ss_cold inputs 10 to 20 mV below the threshold read as above. The capacitors only served while the input stayed
  connected. Without them the decisions are monotonic in 1 mV steps at ss_cold.
- **Cth settling at ss_cold.** The compare level of Cth is often refp, which a PMOS passes with about 0.3 V of
  overdrive at ss_cold. With 6 um switches the threshold read 195.3 mV instead of 200 mV. The compare-side PMOS
  is now 12 um, and the scratch bench reads 197.4 to 199.1 mV over the four corners.
- **Hysteresis from a NAND latch.** With a NAND latch on the StrongARM outputs, the load on those outputs depended
  on the stored decision and biased each decision towards the previous one by about 2 mV. Inverters now buffer
  the StrongARM outputs, and the output latch is driven from them. With the top-plate sampled cell, decisions at
  ss_cold on inputs 0.5 to 1 mV apart, taken in mixed order, agree with one threshold within 0.6 mV.
- **Kickback at ss_cold.** In the ss_cold dead band the track switch passes little current, so the two top plates
  were kicked unequally: +24 mV of threshold error, and top plates pulled down to 0.69 V, which stalled the input
  pair. Small gate capacitors from the latch clock to each top plate brought it to about +1 mV. They went with
  the top-plate sampling, which holds no input during the decision.
- **Bogus first decision.** The start of the offset bench had the reset and track switches closed together, and 13
  of 30 samples read exactly 0 mV. The search skips the first cycle.
- **Slow decision at ss_cold.** A NOR latch with series PMOS, a heavy load on the buffered outputs and a slow input
  pair gave 1.33 ns at 1 mV overdrive. Dual drivers with a keeper, small gates, an input pair of 6/0.5 and a tail
  of 8 um gave 751 ps. The output latch is now a cross-coupled pair that the buffered outputs pull down, six
  MOSFETs against twelve. At about 1 mV from the threshold at ss_cold the StrongARM resolves 0.52 to 0.60 ns
  after lat and the rising output of the latch passes vdd/2 within 0.76 ns (scratch bench, one comparator).
- **Bench time step.** The 20 ps output step also capped the time step, so the offset bench took 105 s a sample.
  A 0.1 ns cap gives 20 s, and thresholds agree within about 0.2 mV across time-step and tolerance settings.
  The offset bench now holds stage 1 and stage 2 and takes about 47 s a sample with a 0.5 ns cap.
- **Offset bench read during the kick.** A shortened search read the input pins 2 ns after p1e fell, while the
  comparators' bottom plates pull them towards vss, and printed 202.2 mV for a 197.9 mV threshold. The bench
  reads the pins in the middle of p1.

Stage-1 layout
--------------

The first-stage core is drawn in Magic from the kit's device generators, one script a block in ``layout/``,
and ``layout/stage1.tcl`` places the blocks and wires them through channels and side trunks (``make layout``).
The drawn stage 1 is 174.2 by 249.0 um, with 43,371 um2 of drawn area (``stage1.area_um2``), and Magic extracts
3,578 fF of wiring capacitance in it (``stage1.wiring_fF``). ``signoff run signoff/stage1.toml`` passes DRC (Magic
and the kit's KLayout deck), LVS, the planted label fault and the ``pm_first_stage`` row, which reads 78.2, 82.8,
79.5 and 72.4 degrees at tt, ss_hot, ss_cold and ff_cold on the extracted netlist.

Notes on the drawing:

- The caps1 array is six by four units with a ring of 16 dummies, whose plates are joined and tied to vss.
  Each side's Cs (its two halves on opposite corners) and its two Cf units have their centroid at the array's
  centre, so the xp and xn wiring inside the array
  can't be exact mirror images; their collecting bars lie 2.2 um apart. From the array to the OTA the summing
  nodes are mirror images.
- The follower devices of ota1 are drawn in fingers (Xfolin and Xfolout as six of 10 um, Xfolmir as two of 6 um,
  Xfolbleed as two of 10 um). The extracted netlist simulates each finger with the models of its own width, as in
  the mirror entry above, so the schematic writes these devices as the same units with ``mult``. Each matched pair
  is drawn alike. At tt the change moved ``common_mode`` (``--samples 0``) from 1.002 to 1.076 mV and the stage-1
  common-mode phase margin of ``loops`` from 93.39 to 93.40 degrees, and no other figure of ``loops``.

Failures met while drawing, with their cause and fix:

- **Generators placed at the wrong spot.** A drawing procedure named ``snap`` hid Magic's own command, which the
  kit's generators call, and every device landed away from its box. The procedure was renamed.
- **New cell drawn over the old one.** A script loaded the cell that the last run had saved and drew on top of
  it. Each script deletes its cell before loading it.
- **Via1 on the generators' strips (via.5a, met2.5).** Source and drain strips are 0.23 um of metal1, narrower than
  a via1. Each via1 carries its own metal1 patch along the strip, and a sideways exit of metal2 covers its via.
- **Lone gate contacts (met1.6).** The unused gate contacts of single-finger switches are under metal1's minimum
  area. Both sides get a bar.
- **d2 split in ota1 (LVS).** The d2 track of the load row stopped short of the riser from the sense device's
  gate, which left that gate and one load drain on a net of their own. The track reaches the riser.
- **Via4 on a cap's top plate (Magic).** A via4 over the cap's own contact cut is an overlap between cells that
  Magic refuses. Each top plate reaches its via4 by a metal4 tab in the gap between rows.
- **Top plates of Cs on vss (LVS of stage 1).** caps1 brings xp and xn out on both sides, and the top cell read
  only one port of each name, so the drop toward the switches started at the far side and ran through the array
  into the dummy ring. A port drawn twice is now chosen by its height.
- **DAC controls on bfn (LVS of stage 1).** The decoder's controls for the right switch half crossed under the cap
  array on metal2 at the height of caps1's own metal2 tracks that join the Cf units, and four of them joined bfn.
  They pass above those tracks.
- **Decisions kicking the summing nodes (residue on the extracted stage 1).** The ``residue`` row read 4.16 and
  4.82 mV at tt on the extracted stage 1 against 0.68 and 0.69 mV on the schematic, although the residue had
  settled within 0.02 mV over the last 5 ns. In scratch copies of the extracted deck, removing every wiring
  capacitor on xp and xn gave 0.60 and 0.69 mV. Inside switches1 the summing node rose on metal3 between the two
  DAC switch columns, beside the gate risers of the refp switches and across the channel tracks of the DAC
  controls, so ahib and bhib coupled 0.59 fF to xp, and alob and blob the same to xn. When the hold phase starts,
  either ahib or alob falls by 1.8 V with the lower comparator's decision, and bhib or blob with the upper one's,
  which put about 1 fC on one summing node, about 5 mV at the output. The node now crosses the channel on metal4
  over a vss plate, with vss on metal3 on both sides from the reset device to the cell's edge, and the reset
  gate's riser is moved off its side. Summed over the controls that one decision switches, the difference between
  the couplings to xp and to xn fell from 0.65 to 0.05 fF. The controls of the right half still cross the caps'
  summing-node risers under the array, with equal coupling to xp and xn. The shield adds 5.1 fF to vss on each
  summing node, and the loop's unity-gain frequency went from 83.3 to 83.0 MHz.

Couplings to the summing nodes in the extracted stage 1 (``signoff extract signoff/stage1.toml stage1``), in fF:

=======  ===========  ===========  ==========  ==========
Net      xp, before   xn, before   xp, after   xn, after
=======  ===========  ===========  ==========  ==========
ahib     0.392        0            0.018       0
bhib     0.198        0            0.013       0
alo      0.061        0            0.012       0
blo      0            0            0.003       0
alob     0.006        0.398        0.006       0.024
blob     0.007        0.205        0.007       0.019
ahi      0.043        0.110        0.043       0.056
bhi      0.029        0.030        0.029       0.032
ql       0.073        0.073        0.083       0.083
qlb      0.073        0.073        0.058       0.058
pse      1.068        1.027        0.187       0.181
ph       0.055        0.060        0.019       0.020
phb      0.071        0.071        0.035       0.035
vss      19.72        19.52        24.82       24.62
=======  ===========  ===========  ==========  ==========

The residue row on the extracted stage 1 after the fix, from ``signoff sim signoff/itaro_flip.toml residue
--corner C`` (the last line with ``--schematic``), for the two steps of the bench:

=================  ==============  ==============
Corner             Error (mV)      Kick (mV)
=================  ==============  ==============
tt                 0.42 and 0.54   0.02 and 0.67
ss_hot             0.51 and 0.57   0.14 and 0.49
ss_cold            0.44 and 0.57   0.15 and 0.82
ff_cold            0.25 and 0.49   0.12 and 0.88
tt, schematic      0.66 and 0.66   0.23 and 0.23
=================  ==============  ==============

Figures of the extracted stage 1 at tt, from ``signoff sim signoff/itaro_flip.toml BENCH --corner tt`` (stage 1
extracted, every other block schematic), against the same benches with ``--schematic``. Both schematic and layout
now have no estimated wire loads in stage 1. The comparator figures come from ``comparator_offset`` with
``--samples 0``.

=========================================  ==================  ==================  ==========
Figure                                     Extracted stage 1   Schematic           Limit
=========================================  ==================  ==================  ==========
Residue error, two steps (``residue``)     0.42 and 0.54 mV    0.66 and 0.66 mV    3.2 mV
Phase margin (``ota1_loop``)               78.2 deg            77.8 deg            60 deg
Loop unity-gain frequency (``ota1_loop``)  83.0 MHz            102.2 MHz
Upper comparator threshold, nominal        197.9 mV            198.1 mV
Its offset from +Vref/4, nominal           -2.1 mV             -1.9 mV
=========================================  ==================  ==================  ==========

- **Output common mode at ss_cold with the first-stage short.** The first CI run on the extracted stage 1
  read 11.48 mV of common-mode error at ss_cold against the 10 mV row (3.1 to 3.3 mV at the other corners), all
  of it at stage 1's outputs: 4 mV low at the ends of the sample phase and 8 mV low at the ends of the hold
  phase. In scratch copies of that run's deck (22 cycles, stage 1 extracted) the error followed the conductance
  of the first-stage short. Without it the hold phase read -2 mV but the sample phase up to +9 mV, with a short of
  0.42 um in place of 1 um the worst was 7.5 mV, while 150 fF more of Cc on each side, or dummies on psb to take
  back the short's channel charge, changed nothing, so the short acts through its conduction in the sample phase
  and not through injection. The short in ota1 is now 0.42 um wide, drawn with its gate contact below only so that
  both drain strips rise past the channel to their vias. The converter at ss_cold then reads 7.54 mV
  (``signoff sim``, stage 1 extracted), and the ``common_mode`` bench's worst of 30 samples at tt stays at
  3.75 mV (schematic). ota2 and ota3 keep their 1 um shorts, whose stages read at most 6.3 mV at ss_cold.
- **Comparator threshold moved by the layout.** The first drawing of the comparator read a threshold of 234.6 mV
  and an offset of 34.6 mV on the extracted stage 1, against 198.1 mV and -1.9 mV on the schematic. In scratch
  copies of the extracted deck we found three causes, all inside the comparator cell. The first two figures were
  measured with the third cause corrected in the deck.

- **SNDR of the drawn stage 1 on the 64-point record.** The converter read 47.12 dB at tt with stage 1
  extracted against 50.44 dB on the schematic. The model, characterised on each netlist at tt, reads 47.14 and
  50.44 dB on the same record, and an ideal 8-bit quantizer sampling at each netlist's characterised instant reads
  48.12 and 50.01 dB (``model/run_model.py`` on the ``characterise`` parameters, ``signoff sim ... characterise
  --corner tt`` with and without ``--schematic``). The extracted wiring on the input network lengthens the
  tracking delay from 0.63 to 0.78 ns, so stage 1 samples 120 ps earlier, and on a 64-point record that alone moves
  the quantization pattern by about 1.9 dB (the plan's review found 47.7 to 51.0 dB over phase and offset). The
  rest, about 1 dB on this record, comes from the extracted stage's analog errors, of which the middle branch
  below takes 0.24 dB. The long record at 7.5 MHz is insensitive to the instant and reads 48.1 to 48.3 dB at every
  corner (``make model-sweeps``).

Open point, not mended:

- **Middle branch of the drawn stage 1 (``residue_transfer``, outside CI).** The residue transfer at tt
  (``make datasheet-runs``, ``doc/residue_transfer.png``) shows the D = 0 branch of the extracted stage 1 2.8 to
  3.2 mV low against 2x, while the D = +-1 branches stay within +-0.54 mV and every branch of the schematic within
  0.67 mV. The ``residue`` row steps between full-scale inputs and so reads only the outer branches. For D = 0
  one half of each side's Cs goes to refp and the other to refn, so a summing node collects the difference of its
  two halves' couplings. In the extracted netlist bap couples 5.48 fF to xp and bbp 5.26 fF, ban 5.48 fF to xn and
  bbn 5.12 fF, and the b halves, which cross to the far corner of the array, couple 0.70 fF (bbp) and 0.49 fF
  (bbn) to the opposite summing node. Summed with the reference steps of +-0.4 V this is about 0.7 fC of
  differential charge, about 3.5 mV over Cf, in line with the transfer. The step at +-Vref/4 is about 0.23 LSB
  at the input, which redundancy does not correct. By the model's error budget (``make model-sweeps``) it is the
  largest single error after quantization at 7.5 MHz, and on the 64-point record at tt the model reads 0.24 dB
  more SNDR without it (47.37 against 47.14 dB). The fix is in the drawing (equal couplings of the a and b
  halves, and a shield between the crossing b tracks and the far summing node); it was not attempted here. The
  model carries it as stage 1's middle-branch offset.

  - The p top plate collected its units on two metal4 tracks along the outer edges of the array, and the n top
    plate on one track between the rows. The p plate had 1.2 fF more to the supplies and unequal couplings to the bottom
    and threshold plates. Replacing each top-plate coupling by the mean of it and its mirror image moved the
    threshold by 27 mV.
  - outp ran next to the lat track and outn next to xp, and the lat track under the output logic served the left
    half only. lat coupled 1.15 fF to outp and 0.55 fF to outn. The same averaging on every other comparator net
    moved the threshold by 26 mV.
  - Magic gave the shorted dummy finger at the p end of the input pair a whole diffusion column, and the one at
    the n end half of one, so xp had 0.87 um2 more junction than xn. In the lower comparator it fell on xn. Correcting that
    value alone raised the threshold by 18 mV, so the wiring had raised it by 54 mV.

  The top plates now run on four metal4 tracks over metal2 shields tied to vss. Each side collects its units of
  one row on a track in the channel between the rows, and those of the other row on a track beyond that row,
  so flipped about the middle of the array the p wiring lands on the n wiring. Every track spans the array and
  every shield passes under both risers. Metal3 jumpers across the channel were not possible, because the MIM
  needs 1.34 um to unrelated metal3 (capm.11). The input pair is drawn as two fingers sharing the tail column,
  without dummies, so each finger keeps the other as its only neighbour. The StrongARM outputs run between two
  lat tracks, the lat track under the output logic spans both halves, and a drop that ends on either output
  track reaches both.

  Couplings of the upper comparator's top plates in the extracted stage 1, before and after, in fF (the lower
  comparator reads the same within 0.03 fF):

  ======================================  =============  =============
  Top plate coupled to                    Before, p / n  After, p / n
  ======================================  =============  =============
  Own bottom plate                        2.98 / 3.26    3.24 / 3.32
  Other side's bottom plate               1.00 / 1.14    1.16 / 1.21
  Own threshold plate                     0.83 / 0.74    0.82 / 0.77
  Other side's threshold plate            0.31 / 0.25    0.34 / 0.28
  refp, refn and vcm                      0.01 / 0.00    0.01 / 0.00
  x, en and enb                           0.12 / 0.09    0.13 / 0.09
  lat                                     0.12 / 0.08    0.16 / 0.15
  outp and outn                           0.32 / 0.31    0.31 / 0.32
  q and qb                                1.08 / 1.08    1.38 / 1.40
  vss and vdd                             6.57 / 5.41    6.49 / 6.77
  Other top plate                         2.05           4.97
  Total                                   16.33 / 15.34  19.78 / 20.07
  ======================================  =============  =============

  The couplings to the own bottom and threshold plates come mostly from each unit's own plates, four to one as
  the drawn capacitors. The other top plate carries no charge at the threshold, where both plates move
  together. Thresholds from ``signoff sim signoff/itaro_flip.toml comparator_offset --corner C --samples 0``,
  stage 1 extracted from the redrawn layout, against the same run with ``--schematic``:

  ========  ====================  ====================  ==================
  Corner    Extracted, before     Extracted, after      Schematic
  ========  ====================  ====================  ==================
  tt        234.6 mV (34.6 mV)    197.9 mV (-2.1 mV)    198.1 mV (-1.9 mV)
  ss_hot                          199.2 mV (-0.8 mV)    198.9 mV (-1.1 mV)
  ss_cold                         197.9 mV (-2.1 mV)    196.1 mV (-3.9 mV)
  ff_cold                         196.6 mV (-3.4 mV)    197.2 mV (-2.8 mV)
  ========  ====================  ====================  ==================

  Offsets are in parentheses. With ``--samples 3`` at tt the extracted stage 1 reads offsets of 10.9, -10.6 and
  6.6 mV (sigma 11.4 mV), and the schematic 11.1, -8.4 and -12.9 mV (sigma 12.8 mV). The two netlists hold
  different instances, so their samples are different draws and only the spread compares. The
  ``comparator_offset`` row judges the sigma over 30 samples, which was not run here.

- **Open: SNDR and comparator offset on the extracted stage 1.** In the CI run on the drawn stage 1 the
  converter reads 47.1 dB at tt against 50.4 dB on the schematic (``signoff sim ... adc --schematic``), with odd
  harmonics of the input at 56 to 58 dBc (the 3rd, 7th and 9th fold to bins 7, 5 and 21), and the stage-1
  comparator's offset sigma over 30 samples is 16.5 mV against 7.9 mV on the schematic. Both rows are met (45 dB
  and 20 mV). The causes have not been traced. By hand estimate, the comparator's top plates carry about 20 fF of
  wiring a side against 40 fF of drawn capacitors, which attenuates the input at the latch and raises the
  input-referred offset, and a gain error of the flip-around stage from unequal wiring on Cs and Cf would give
  such harmonics while leaving the residue bench, whose steps end near D Vref, almost untouched.

Benches
-------

- **Loop bench built from two whole pipeline copies.** Twelve stages and fifteen comparators of bistable latches
  and floating nodes in one Newton system failed to reach an operating point at tt. The loops bench now holds four
  small circuits, each with its own bias_gen, its latches pinned and its floating nodes given DC-only paths.
- **Nodesets on latches.** ``.nodeset`` on the latch nodes did not hold: gmin stepping landed the holding
  StrongARMs on their metastable point. 1 GH inductors to the rails, open in every AC sweep, pin them instead.
- **Plain Newton at ff_cold.** A dac_logic alone fails plain Newton at -40 C, because of nodes between two off
  transistors, and the failed attempt left a state from which dynamic gmin stepping failed too. The loops bench
  sets ``option noopiter``.
- **ngspice control language in loops.** ``alter @ixp$k[acmag]`` inside ``foreach`` does not substitute ``$k``, and
  neither does a comparison against ``pm_stage{$k}_deg``; an early version printed 68.9 degrees for pm_min_deg
  while stage 3 read 67.4. The bench spells each alter and comparison out.
- **A wrong-sign CMFB voided the run.** With a planted R1 fault the loops never crossed 0 dB, the measures failed
  and ngspice voided the run instead of failing the row. A guard checks for the crossing first and prints -999.
- **XSPICE and the time step.** With the correction logic in d_cosim, ngspice cuts trtol from 7 to 1 for the
  whole circuit, which tightens the time-step control sevenfold. ``set xtrtol=7`` keeps the analog default. Even
  so the converter bench took 38.8 minutes at tt on ngspice's default solver, with 26 % of the time spent factoring
  the 8,000-equation matrix. ``.option klu`` ran a 12-cycle slice in 189 s against 319 s.
- **Top-plate pins in the loop benches.** ``ota1_loop`` and ``loops`` gave the tracking comparators a DC path by
  tying their top plates to vcm through 1 GH. The top-plate sampled comparator holds those plates on vdd through its
  own switch while it tracks, so each pin carried the switch current, and at ss_cold the ``ota1_loop`` operating
  point failed (gmin and source stepping both gave up). The pins are removed from both benches, since the plates
  are driven.
- **Residue figure set by the simulator's tolerance.** At the default reltol of 1e-3 and a 0.5 ns step cap the
  ``residue`` bench read 3.17 mV at ff_cold against its 3.2 mV limit, and at reltol 1e-4 and a 0.1 ns cap it read
  3.25 and 3.27 mV. The bench also took its ideal from the input pins at the p1e edge, where the converter's own
  kick through the 200 ohm source adds 0.5 to 0.7 mV that the gain of two doubles. The bench now runs at reltol
  1e-4 and a 0.1 ns cap, takes its ideal from the driven input and references, and prints the kick at the pins as
  ``kick_mv``. It then read 1.45 mV at tt, 1.50 mV at ss_cold and 1.80 mV at ff_cold; a run at reltol 1e-5 and a
  0.05 ns cap read 1.800 to 1.802 mV at ff_cold, within 0.002 mV. From a zero start the error settles within
  0.01 mV by the 6th cycle (1.86, 1.82, 1.80 and 1.80 mV at cycles 4 to 7), so the bench reads cycles 7 and 8 and
  stops after 9.5 periods, a third shorter than before.
- **Switch row at half resistance.** The switch row divided the resistance of the 90 um half-capacitor input
  switches by two, to compare them with the Cf switch on equal Ron C, so a 1.72 kohm switch at ss_cold was printed
  as 0.86 kohm against 1 kohm. The bench now prints the true worst resistance (``ron_max_ohm``) and the row judges
  the worst Ron times the capacitor each switch charges (``tau_max_ps``, at most 200 ps, which is 1 kohm on Cf).
- **Plain Newton in the first-stage loop bench.** Without the top-plate pins the ``ota1_loop`` operating point
  failed at ff_cold (time step too small in the transient fallback) after a failed plain Newton attempt. The bench
  now sets ``option noopiter`` as ``loops`` does, and converges at all four corners.
- **Half-set latches in the loop operating point.** After the comparator's output latch became a driven pair
  with a weak keeper, ``ota1_loop`` read 53 degrees at ss_cold where it had read 71. With its latch clock low the
  comparator only holds its state, and the operating point found the keeper half way between the rails, which left
  stage 1's DAC switches half on to both references. The bench now pins stage 1's decisions to D = 0 through
  1 GH, as the loops bench already did, and reads 70.7 degrees at ss_cold again.
- **Comparators left out of the common-mode bench.** The converter core with its fifteen comparators took 153 s
  at tt on the common-mode bench's input and cycles, about three times the MDACs alone with each comparator
  replaced by its input and clock load. The full core reads up to 0.85 mV more in the hold phase of the ota3
  stages with the first-cut cells and up to 0.66 mV more with the present cells, because the comparators' kick
  at the end of a hold phase is missing from the short bench. A 1 ns step cap reads the phase ends within
  0.07 mV of a 0.5 ns cap.
- **Residue bench without the rest of the clock load.** The residue bench drove only stages 1 and 2 from
  clock_gen, so its phases had faster edges than in the converter, where stages 3 to 6, the flash and the trunk
  wiring load them. The rest of that load (0.68 pF on p1 and p2, 0.45 pF on their complements, 0.11 and 0.09 pF
  on the early phases, 0.17 and 0.11 pF on the latch clocks) is now lumped on the phases, as in
  ``comparator_offset``. With it the bench reads 0.67 mV at tt and 0.66 mV at ff_cold, against 0.69 and 0.72 mV
  without, and the kick at the pins 0.22 and 0.37 mV against 0.38 and 0.63 mV (``signoff sim``, schematic).

Converter transient time
------------------------

The ``adc`` and ``adc20`` benches are the longest runs of the sign-off, and ``ff_cold`` is the slowest corner
because each time point needs about 1.7 times the Newton iterations of tt. We timed each setting on one thread,
first on a 16-cycle slice of ``adc`` started from zero, and kept it only if it held the slice's accuracy.

The slice is judged against a reference at a 0.1 ns step cap and reltol 1e-4, which took 21,802 time points,
75,602 iterations and 692 s at tt, and 22,504 points, 78,770 iterations and 432 s at ff_cold. We read the
stage-1 residue (r1p - r1n) 1 ns before each fall of p2, because the p2 edge kicks r1 by about 200 mV and the
value at the edge itself follows the step grid. We also give the delay of each p1 fall against the reference.
A delay moves every sample alike, so we also give the residue after removing twice the input slope times that
delay. The present settings already differ from the reference at tt by 1.51 mV, almost all of it from p1 edges
28 to 30 ps late, and by 0.41 mV once that delay is removed. At ff_cold they stay within 0.35 mV. A setting
therefore had to keep the delay-free residue within 0.5 mV without moving the p1 edges further.

Times are ngspice's transient analysis time on a machine shared with other runs (load about 8 on 8 cores).
The time per iteration varied by up to 45 % between runs, so the iteration count is the better measure of cost.

.. list-table:: Slice settings (16 cycles, maxima over the phase ends from the 2nd cycle)
   :header-rows: 1

   * - Setting
     - Corner
     - Time points
     - Iterations
     - Time (s)
     - Residue (mV)
     - Without delay (mV)
     - p1 delay (ps)
   * - Present (0.5 ns cap, reltol 1e-3, trtol 7)
     - tt
     - 5,531
     - 23,871
     - 109
     - 1.51
     - 0.41
     - 28 to 30
   * - trtol 10
     - tt
     - 4,708
     - 21,039
     - 150
     - 3.05
     - 0.55
     - 62 to 63
   * - trtol 20
     - tt
     - 3,421
     - 15,729
     - 116
     - 17.5
     - 9.37
     - -227 to -201
   * - vntol 10 uV
     - tt
     - 5,541
     - 23,596
     - 130
     - 2.42
     - 0.39
     - 28 to 61
   * - vntol 100 uV
     - tt
     - 5,542
     - 23,164
     - 113
     - 1.52
     - 0.39
     - 28 to 30
   * - abstol 1 nA
     - tt
     - 5,544
     - 23,756
     - 107
     - 1.54
     - 0.40
     - 28 to 30
   * - chgtol 1e-13
     - tt
     - 3,204
     - 15,676
     - 88
     - 17.5
     - 10.3
     - -183 to 109
   * - method=trap xmu=0.4
     - tt
     - 5,476
     - 23,976
     - 141
     - 3.19
     - 0.30
     - -74 to -59
   * - newtrunc
     - tt
     - 5,531
     - 23,871
     - 115
     - 1.51
     - 0.41
     - 28 to 30
   * - Correction logic (d_cosim) left out
     - tt
     - 5,484
     - 23,773
     - 114
     - 1.51
     - 0.39
     - -27 to 30
   * - Six fewer saved vectors (30 of 36)
     - tt
     - 5,531
     - 23,871
     - 116
     - 1.51
     -
     -
   * - Present
     - ff_cold
     - 6,502
     - 46,687
     - 212
     - 0.35
     - 0.15
     - -5 to 8
   * - vntol 100 uV
     - ff_cold
     - 6,564
     - 46,340
     - 238
     - 0.36
     - 0.20
     - -1 to 7

None of the simulator settings was kept:

- trtol and chgtol cut time points only by moving the clock edges. At trtol 20 and chgtol 1e-13 the p1 edges
  move by up to 0.23 ns and the residues by 17 mV.
- vntol, abstol and xmu leave the iterations within 3 %, and at ff_cold vntol 100 uV saved under 1 %.
  ``method=trap xmu=0.5`` is ngspice's default, so it is the present deck.
- ``newtrunc`` changed nothing, and neither did fewer saved vectors. The correction logic costs 0.4 % of the
  iterations.
- Earlier trials of ``bypass=1``, a 2 or 5 ns cap, gear, rshunt, itl4, gmin and the junction parameters either
  gained nothing or moved the phase ends by 1.8 to 3.5 mV.

A shorter start was kept. In full ``adc`` runs at tt, ff_cold and ss_hot every code from the first valid one
(read at cycle 6.5, sampled at about cycle 1.5) equals the code 64 cycles later. At ss_cold the codes read at
cycles 6.5 and 7.5 differ and every later one repeats. The six fill cycles after the 10-cycle start therefore
bought nothing. The record now holds the 64 codes read from the 10th cycle on, and the run stops after 74 cycles
instead of 82. The shorter run is an exact prefix of the longer one, so the common mode is still judged from
the 10th cycle to the end and the power over the record. At ss_hot and ss_cold the 82-cycle runs cut at 74
cycles read the same SNDR (50.437 and 48.933 dB), SFDR, common mode and power.

.. list-table:: Full ``adc`` runs, one thread
   :header-rows: 1

   * - Run
     - Time points
     - Iterations
     - Time (s)
     - SNDR (dB)
     - SFDR (dB)
     - Common mode (mV)
     - Power (mW)
   * - tt, 82 cycles
     - 27,967
     - 120,093
     - 694
     - 49.927
     - 57.62
     - 1.554
     - 6.182
   * - tt, 74 cycles
     - 25,221
     - 108,286
     - 533
     - 49.927
     - 57.62
     - 1.554
     - 6.182
   * - ff_cold, 82 cycles
     - 33,047
     - 239,059
     - 1,521
     - 47.727
     - 54.09
     - 1.400
     - 6.532
   * - ff_cold, 74 cycles
     - 29,842
     - 215,961
     - 943
     - 47.727
     - 54.09
     - 1.352
     - 6.532

At 20 MS/s the converter settles later. At tt the codes read at cycles 6.5, 7.5 and 11.5 still differ by one
LSB from those 64 cycles later, and a record from the 10th cycle reads 47.37 dB against 47.64 dB, so ``adc20``
keeps 82 cycles and its six fill cycles.

The mismatch benches already stop within 18 ns of their last reading, so only their step caps were tried, on
three samples at tt.

.. list-table:: Mismatch benches, three samples at tt
   :header-rows: 1

   * - Bench and setting
     - Time per sample (s)
     - Iterations per sample
     - Figures (mV)
   * - comparator_offset, 0.5 ns cap (kept)
     - 35.4
     - 16,837
     - 11.139, -8.356, -12.873 (sigma 12.76)
   * - comparator_offset, 1 ns cap
     - 29.5
     - 15,125
     - 13.616, -8.627, -13.390 (sigma 14.42)
   * - comparator_offset, KLU
     - over 660
     -
     - stopped during the first sample
   * - flash_thresholds, 0.5 ns cap
     - 50.6
     - 29,824
     - 5.755, 7.240, 12.440
   * - flash_thresholds, 1 ns cap
     - 44.2
     - 26,485
     - 5.790, 7.242, 12.417
   * - flash_thresholds, 2 ns cap (kept)
     - 41.6
     - 25,070
     - 5.767, 7.252, 12.401
   * - common_mode, 1 ns cap
     - 20.4
     - 12,111
     - 2.007, 3.202, 1.358
   * - common_mode, 2 ns cap (kept)
     - 17.9
     - 11,373
     - 2.019, 3.212, 1.397

The offset search is sensitive to the step. At 1 ns one sample moved by 2.5 mV and the sigma by 1.7 mV, so
the offset bench keeps 0.5 ns. The flash and common-mode figures move by at most 0.04 mV at a 2 ns cap.

The clock generator's edges set most time points. Each clock edge runs through about fifteen gates in turn (two
input buffers, the non-overlap gate, four delay stages, four lead stages, the gating and three drivers), and
every one needs its own short steps. A generator whose stages switch together is the change left with the
largest gain.

In the CI run of ``signoff run`` on the drawn stage 1 (eight converter runs side by side on 8 cores, each on one
thread), ``adc`` took 14.6, 14.0, 15.6 and 28.3 minutes at tt, ss_hot, ss_cold and ff_cold, and ``adc20`` 15.2,
14.4, 16.0 and 30.6 minutes, so 12 minutes is not reached at any corner. In the runs of the table above, with a lighter load on the
machine, ``adc`` took 8.9 minutes at tt and 15.7 minutes at ff_cold on the schematic. What bounds the time is
the number of time points that the clock generator's sequential edges force, times about 4.4 Newton iterations a
point at tt and 7.2 at ff_cold, where the iterations at -40 C are intrinsic to the devices. The mismatch benches
took 89 s a sample (``comparator_offset``, stage 1 extracted), 51 s (``flash_thresholds``) and 30 s
(``common_mode``) in the same run, and the whole CI run 2,028 s.


Model characterisation
----------------------

The bench ``characterise`` (``model/characterise.py``) runs three transient decks and three noise decks at the
corner and writes ``model_params.txt`` into its run folder. Figures below are from ``signoff sim
signoff/itaro_flip.toml characterise`` on the extracted stage 1.

- **One deck or three.** The first deck held all four chains (stages 1 and 2, two pairs of stage3 cells, stage 6
  with the flash) on one clock generator. Every time point then solved the whole matrix for the edges and search
  steps of all four chains, and its transient took 342 s at tt against 292 s in all for three decks without KLU,
  each with its own clock generator and the rest of the converter lumped on it. Without signoff's start-up file
  (``ngbehavior=hsa``) ngspice's subcircuit expansion also grew with the square of the device count (1.2, 2.8, 7.6
  and 31 s for one, two, four and eight stage3 cells) and took 80 s for the single deck.
- **KLU on the stage3 decks.** With KLU the deck of stages 3 to 6 had not finished after 10 minutes, against 95 s
  without it, and the flash deck took 173 s against 44 s with 4.6 times the Newton iterations. A 1 Gohm leak in
  place of 1 Tohm on the search integrators changed nothing. On the stage-1 deck KLU needs the same iterations and
  runs in 101 s against 153 s, but at reltol 1e-4 it stopped that deck at 1.06 us on a timestep too small at the
  clock source. Only the stage-1 deck at the converter's settings uses KLU.
- **Stage-1 offset depends on D.** At tt the extracted stage 1 has a residue offset of -3.04 mV for D = 0 and
  -0.18 mV for D = +-1 (the pairs of points at +-0.1 V and at +-0.2 V). With one offset a stage the fit left
  1.3 mV rms of misfit on stage 1, against 45 uV or less on the schematic stages, and the model read 0.11 LSB more
  offset than the converter. Each stage now has a further offset of its middle branch (``stageK_mid_offset_v``),
  which reads -2.90 mV for stage 1 at tt and under 0.1 mV for the schematic stages. The cause lies in the layout
  (the entry on the middle branch under Stage-1 layout). The tracking delays are referred to the static points of
  their own decision with their own offset; against one common offset they would read 733, 793 and 736 ps in
  place of 759, 782 and 762 ps.
- **Tracking delay.** The effective stage-1 sample lags the fall of p1e by 0.76 to 0.78 ns at tt and 0.92 to
  0.94 ns at ss_hot, for the driven input. About 0.55 ns of it is the lag of the input pins behind the driven
  input (200 ohm into about 2.7 pF a side while tracking), and the rest comes from the switch network and the
  top-plate switch, which opens below the vdd/2 crossing of p1e.
- **Settling.** At the end of every hold window the last of the three readings 2 ns apart moves by less than
  ngspice's own tolerance on a node (reltol times the residue, plus 1 uV), at the converter's settings and at
  reltol 1e-4, so every settle parameter reads 0. The tails are real but small: after a full-scale step at tt the
  last 2 ns move stage 1 by 24 to 27 uV, decaying by a factor of 6, and stages 4 and 6 (stage3 cells into
  150 fF) by 32 to 34 uV, decaying by a factor of 2, which leaves about 35 uV (5e-5 of the residue). Both
  settings give these steps within 5 uV.

Run times on one thread, the decks one after another:

=====================================  ==========  ==========  =========================
Run                                    tt          ss_hot      ss_hot, mismatch sample
=====================================  ==========  ==========  =========================
Converter's settings (default)         4.3 min     3.9 min     4.2 min
reltol 1e-4, 0.1 ns cap (``--tight``)  14.5 min
=====================================  ==========  ==========  =========================

The two settings agree within 8.5e-6 on stage 1's gain, 1.0e-4 on the other gains, 20 uV on every offset,
0.08 mV on every threshold and 2 ps on the tracking delays. The cubic terms, which the fit finds least well, move
by up to 3.5e-4 (stages 4 and 6). The sampling instant differs by 35 ps (34.752 ns against 34.717 ns), more than
the 20 ps that the agreement bench allows. The model benches therefore characterise at the converter's settings,
so that the model takes its sampling instant from the same settings as the converter transient that it is
compared with, and the tight settings stay an option (``--tight``) for the comparison above. Against the tight
settings that the residue bench uses, this moves no gain or offset by more than the figures above.

CI wall time with the model
---------------------------

The first clean-clone CI run with the model, the agreement bench, the logic's checks and the planted model fault
(commit 26463d1) passed every row but took 3,199 s, over the 45-minute ceiling. signoff starts runs in the order
of the rows, so the 30 mismatch samples of ``comparator_offset``, the model's ten samples and the 12-minute
converter deck of ``agreement`` queued behind the eight converter runs: ``agreement`` started at 26.8 minutes
and ended at 38.5, and the spec check took 2,302 s. The faults then took 849 s, because signoff reruns a fault's
row with its cores divided among the three faults (two runs at a time here), and each of the model row's ten
samples took about 2.7 minutes with its decks one after another.

The next run keeps twelve of signoff's runs side by side on the eight cores (``signoff run -j 12``), so the
queued runs start sooner and a fault's rerun gets four runs; the model bench runs two of its characterisation
decks at a time, the agreement bench runs its converter deck beside its characterisation, and stage1's
configuration runs beside the converter's. Every ngspice run stays on one thread, and the peak memory stays under
about 17 GB of the machine's 23 GB. The run of commit fe3871b took 2,664 s with every figure the same: the spec
check 2,245 s (``agreement`` still started at about 25 minutes, because the rows' order sets the order of the
runs) and the faults 407 s. That is 36 s under the 45-minute ceiling, which leaves no room for another long
bench, and well over the 30 minutes that CI aims at. What remains is CPU: about 300 CPU-minutes in all, of which the eight converter
transients take 140. A clock generator whose stages switch together (Converter transient time) is still the
change with the largest gain.
