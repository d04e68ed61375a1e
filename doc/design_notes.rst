Design notes
============

Each entry is a failure met while building the first cut, with its cause and the fix. Figures are from the
schematic, in the scratch or project bench named.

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
  Widening the switch barely helps, because each micrometre adds about 2.3 fF of its own junction and overlap
  capacitance to the bottom plate: 1.5 times the width cut the spread only from 557 to 489 ps. The delay spread
  therefore stays above its 50 ps bound at ss_cold.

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
- **Sense units of one wide device.** Sense units drawn as one 10 um device in place of four 2.5 um units moved
  cmc by 18 mV, for the same width-dependent threshold as in the mirror entry above. They are units of the
  driver width, multiplied with ``mult`` and ``m``.

Comparator
----------

- **Track-switch charge when pt falls.** The charge of the 37 um track switch lands on the floating bottom plate
  and depends on the input level. It moved the threshold by -12 mV with 1 ns clock edges, and by -52 mV with
  0.15 ns edges when pt fell before the latch clock. The cell now keeps the track switches closed until the
  StrongARM has decided.
- **Hysteresis from a NAND latch.** With a NAND latch on the StrongARM outputs, the load on those outputs depended
  on the stored decision and biased each decision towards the previous one by about 2 mV. Inverters now buffer
  the StrongARM outputs, and the output latch is driven from them.
- **Kickback at ss_cold.** In the ss_cold dead band the track switch passes little current, so the two top plates
  were kicked unequally: +24 mV of threshold error, and top plates pulled down to 0.69 V, which stalled the input
  pair. Small gate capacitors from the latch clock to each top plate bring it to about +1 mV.
- **Bogus first decision.** The start of the offset bench had the reset and track switches closed together, and 13
  of 30 samples read exactly 0 mV. The search skips the first cycle.
- **Slow decision at ss_cold.** A NOR latch with series PMOS, a heavy load on the buffered outputs and a slow input
  pair gave 1.33 ns at 1 mV overdrive. Dual drivers with a keeper, small gates, an input pair of 6/0.5 and a tail
  of 8 um give 751 ps.
- **Bench time step.** The 20 ps output step also capped the time step, so the offset bench took 105 s a sample.
  A 0.1 ns cap gives 20 s, and thresholds agree within about 0.2 mV across time-step and tolerance settings.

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
