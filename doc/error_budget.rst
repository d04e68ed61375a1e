Error budget
============

The converter is budgeted against the 64-point rows, which are the hardest to hold: 45 dB SNDR at typical and
43 dB at every corner, on bin 19 of a 64-point coherent record at -1 dBFS. Full scale is 1.6 V differential, so one
LSB is 6.25 mV and the signal power at -1 dBFS is 0.254 V^2. Each figure below says where it comes from: a hand
estimate, or a named bench run (``signoff sim signoff/itaro_flip.toml BENCH --corner C``, or the CI run of
``signoff run``), on the schematic or with stage 1 extracted from its layout, or from the real-number model
(``make model-sweeps``), as stated.

Noise and distortion allowance
------------------------------

An ideal 8-bit quantizer reads 47.7 to 51.0 dB on this record, depending on the input phase and offset, so the
allowance starts from 47.7 dB (4.3e-6 V^2 of quantization error on this record).

.. list-table::
   :header-rows: 1

   * - Row
     - Total error at the limit
     - Left for the analog blocks
   * - 45 dB at tt
     - 8.0e-6 V^2
     - 3.7e-6 V^2
   * - 43 dB at every corner
     - 12.7e-6 V^2
     - 8.4e-6 V^2

At tt the 3.7e-6 V^2 is split as tracking 1.0e-6, finite gain 0.8e-6, settling 0.8e-6 and margin 1.1e-6 V^2.
Transistor transients carry no device noise, so noise does not reach the 64-point rows; it is budgeted for the
long-record model row.

kT/C and OTA noise
------------------

Hand estimate. Stage 1 samples on Cs + Cf = 400 fF per side, so its input-referred kT/C noise is
2kT/(Cs+Cf) = 2.1e-8 V^2 at 27 C and 2.6e-8 V^2 at 105 C. Stage 2 (200 fF per side) adds 1.0e-8 V^2 after its
gain of 2, and stages 3 to 6 together 0.7e-8 V^2, for 4.6e-8 V^2 at 105 C. Allowing the same again for the OTAs'
hold-phase noise gives about 1e-7 V^2, a tenth of the 1.0e-6 V^2 allocation. Capacitor sizes are therefore set by
matching, parasitics and comparator loading, not by noise. The model's characterisation estimates the OTAs'
hold-phase noise from ``.noise`` (stage 1 extracted, nominal, ``signoff sim signoff/itaro_flip.toml
characterise``, commit 75312ef): with kT/C the whole converter reads 1.46e-7 V^2 at tt and 1.79e-7 V^2 at ss_hot,
input referred, so the hand estimate holds. On the long record at ss_hot the model with only its noise on reads
2.0e-7 V^2 of added error (``make model-sweeps``).

Settling
--------

The hold window runs from the rise of a hold phase to the fall of the next stage's early sampling phase. The clock
generator gives 31.3 to 32.1 ns over the four corners (scratch clock bench with lumped loads, schematic), and the
``residue`` bench reads 31.7 ns at tt. On the extracted stage 1 the hold-phase loop closes at 83 MHz at tt
(``ota1_loop``, against 102 MHz on the schematic, because the summing nodes carry about 90 fF of wiring each), a
time constant of about 1.9 ns, so the 31 ns window holds about 16 time constants after at most 2 ns of slewing
(ota1 slews at 196 V/us into 1 pF in a scratch open-loop test). Linear settling error is therefore far below the
0.8 mV allocation, and what remains of the residue error is static.

Finite gain
-----------

``ota1_loop`` reads a DC gain of 70.1 to 73.6 dB over the four corners on the extracted stage 1 with the real
stage 2 load. At the 0.8 V end of the residue range and a feedback factor of about 0.4 this is 0.5 to 0.6 mV of
residue error, inside the 1.4 mV allocation.

First-stage residue
-------------------

The ``residue`` bench steps the input between +0.79 V and -0.79 V differential every period and reads the
residue 31 ns after the hold phase rises, or when stage 2 samples if that is earlier, against the ideal taken
from the driven input and references. It runs at reltol 1e-4 with a 0.1 ns step cap, and the rest of the
converter's clock load is lumped on the phases. The kick of the converter's own sampling at the input pins is
printed apart (``kick_mv``).

.. list-table::
   :header-rows: 1

   * - Netlist
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - schematic, error
     - 0.66 mV
     - 0.57 mV
     - 0.95 mV
     - 0.65 mV
   * - schematic, kick
     - 0.23 mV
     - 0.09 mV
     - 0.33 mV
     - 0.39 mV
   * - stage 1 extracted, error
     - 0.42 and 0.54 mV
     - 0.42 and 0.49 mV
     - 0.95 and 1.17 mV
     - 0.25 and 0.49 mV
   * - stage 1 extracted, kick
     - 0.67 and 0.02 mV
     - 0.51 and 0.11 mV
     - 0.82 and 0.14 mV
     - 0.87 and 0.12 mV

The schematic figures come from ``signoff sim ... --schematic`` and the extracted ones from the CI run of ``signoff run``; each
extracted cell gives the two steps of the bench. The finite gain accounts for about 0.5 mV. The rest is a memory
of the previous residue, which the neutralising devices across the input pair and the first-stage short while
sampling keep small. On the extracted netlist the kick differs between the two steps, which the schematic does
not show; its cause has not been traced, and it is inside the residue figure. The limit is 3.2 mV, so the row holds with more than 2.5 mV of margin at every
corner.

Output common mode
------------------

The specification holds every amplifier output within 10 mV of 0.9 V from the 10th clock cycle. Each CMFB
refreshes Cr between vcm and vbpref, and vbpref follows the control node cmc, so in the sample phase the output
common mode settles at vcm less the follower's offset. In the hold phase cmc floats, and any change in the gate
voltage that the sources need reaches the outputs multiplied by the ratio of all capacitance on cmc to 2Cc.

The ``common_mode`` bench runs the six MDACs from supply and clock start with the input at Vref/3, so every
stage holds a residue of +-Vref/3, and reads each stage at the end of one sample and one hold phase from the
10th cycle. Figures are from ``signoff sim signoff/itaro_flip.toml common_mode``, schematic, except the worst of
30 samples with the present cells, which comes from the CI run of ``signoff run`` (row cm_mismatch). The first-cut
row is the same bench on the cells before the follower.

.. list-table::
   :header-rows: 1

   * - Cells
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - tt, worst of 30 samples
   * - first cut
     - 2.97 mV
     - 4.14 mV
     - 3.62 mV
     - 4.04 mV
     - 20.1 mV (20 samples over 10 mV)
   * - follower
     - 1.16 mV
     - 1.49 mV
     - 3.85 mV
     - 0.91 mV
     - 13.1 mV (5 samples over 10 mV)
   * - follower and first-stage short (present)
     - 1.04 mV
     - 1.45 mV
     - 5.37 mV
     - 1.70 mV
     - 3.75 mV (none over 10 mV)

At the operating point of a stage holding into the next, the output common mode sits 2.3 to 2.5 mV above
0.9 V with the first-cut cells and within 0.1 mV of it with the follower, at tt (scratch bench, schematic). The
followers and the larger sense units of ota2 and ota3 add 0.32 mA to the supply current of one ota1, one ota2
and two ota3 at that operating point, so about 0.5 mA (0.9 mW) over the six amplifiers. The converter reads
6.26 mW at tt in the CI run.

The sigma over the 30 samples splits by phase as follows, for the cells with the follower and before the
first-stage short (the split has not been rerun since).

.. list-table::
   :header-rows: 1

   * - Amplifier
     - First cut, sample
     - First cut, hold
     - Present, sample
     - Present, hold
   * - ota1 (stage 1)
     - 3.3 mV
     - 3.7 mV
     - 1.5 mV
     - 3.3 mV
   * - ota2 (stage 2)
     - 4.5 mV
     - 8.2 mV
     - 1.5 mV
     - 2.9 mV
   * - ota3 (stages 3 to 6)
     - 3.7 to 5.3 mV
     - 4.8 to 6.3 mV
     - 1.6 to 2.0 mV
     - 3.8 to 5.1 mV

The terms come from the same bench with one gate shifted by 1 mV at a time, times the kit's threshold sigma
of that device. In the first cut the sense units (3.0 mV sigma each in ota2 and ota3, moving the output by 0.2 to
1.3 mV per mV) and the replica diode (2.7 mV, 1 mV per mV) were the largest, then the drivers and the sources.
With the follower, the replica diode and the sources no longer count. The sample phase is set by the follower
(1.1 mV for its input pair, 0.3 mV for its bleeds, 0.2 mV for its mirror), and the hold phase mainly by the
sense units against the drivers (about 2.3 mV in stage 3), through the floating cmc. The later stages add the
effect of earlier offsets on their residues.

The bench leaves the comparators out. The converter core with them reads up to 0.9 mV more in the ota3 hold
phases at tt (one run, schematic), so the figures above are low by that much. The converter bench, which also
carries a signal, read 5.1, 5.9, 7.0 and 6.0 mV at tt, ss_hot, ss_cold and ff_cold with the first-cut cells,
and reads 3.14, 3.51, 7.54 and 3.19 mV with the present cells and stage 1 extracted (CI runs of
``signoff run``). With three mismatch samples at tt (``signoff sim ... adc --samples 3``, schematic, before the
layout and with the 1 um first-stage short in ota1) it read 3.22, 3.43 and 3.17 mV, with SNDRs of 48.70, 49.15 and 48.84 dB against 49.93 dB without
mismatch.

Switch headroom at 1.71 V and -40 C
-----------------------------------

At ss_cold the transmission gates of nfet_01v8_lvt and pfet_01v8 have a weak point near 1.02 V, where Ron W reaches
155 kohm um against 1.1 kohm um at 0.5 V (Ron sweep of a 100 um gate, scratch bench, schematic). Most of that dead
band is body effect, so each side's stage-1 input devices sit in wells of their own (the NMOS in an isolated
p-well) that follow the input while it is tracked, and the PMOS is twice the NMOS width. The ``switches`` bench
reads the following over 0.45 to 1.35 V (``signoff sim``, schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - worst on-resistance, input and flip switches
     -
     - 56 ohm
     - 67 ohm
     - 858 ohm
     - 42 ohm
   * - worst Ron times the capacitance it charges
     - 200 ps
     - 11 ps
     - 13 ps
     - 172 ps
     - 8 ps
   * - tracking delay spread, 0.5 to 1.3 V
     - 50 ps
     - 9.8 ps
     - 10.6 ps
     - 44.5 ps
     - 8.1 ps

The worst on-resistance is the Cf switch (200 fF), so 858 ohm at the weak point is a 172 ps time constant, far
inside the 31 ns hold window. A worst-case bound puts the tracking error power at (pi f A_d Delta tau)^2 / 2,
which keeps it inside 1.5e-6 V^2 at 7.5 MHz for a spread up to 50 ps. The converter with its input near Nyquist
(``adc_nyquist``, bin 31 of 64 at ss_cold, outside CI) read 49.60 dB with these switches, against 45.76 dB with
the first-cut switches (see the tracking-spread attempts in ``doc/design_notes.rst``).

Comparator thresholds against redundancy
----------------------------------------

Redundancy tolerates +-200 mV differential of threshold error at every 1.5-bit stage. Each comparator samples
on its top plates, which open about 0.1 ns after the early phase falls (88 to 118 ps in converter slices at tt
and ss_cold) and 0.31 to 0.36 ns before the main phase falls. The figures below are read in the real stage 1
(``comparator_offset``: stage 1 behind clock_gen and bias_gen, loaded by stage 2, the rest of the converter's
clock load lumped, input through 200 ohm per side), with stage 1 extracted from its layout.

.. list-table::
   :header-rows: 1

   * - Contribution
     - Allocation
     - Figure
   * - offset, 3 sigma at the 20 mV limit
     - 60 mV
     - 49.6 mV (3 x 16.52 mV, ``comparator_offset``, 30 samples at tt, CI run; 7.89 mV sigma on the schematic)
   * - Cth/Cin ratio, parasitics and settling
     - 10 mV
     - 3.4 mV (threshold 197.87 mV at tt, 199.15 mV at ss_hot, 197.87 mV at ss_cold and 196.62 mV at ff_cold,
       no mismatch, ``signoff sim ... comparator_offset --samples 0``; the crossed corner sf_cold reads 16.1 mV
       on the schematic, see ``doc/crossed_corners.rst``)
   * - sampling skew, 0.3 ns at 37.7 V/us
     - 11 mV
     - 3.8 mV (the MDAC samples when its summing-node switch opens on the early phase, the comparator about
       0.1 ns later, hand estimate from the slice timing)
   * - residue not settled at the latch instant
     - 5 mV
     - 0.6 mV (the residue is sampled 0.31 to 0.36 ns before the hold phase ends, so it carries the residue
       error, at most the ``residue`` figure on the extracted stage 1)
   * - kickback and common-mode dependence
     - 10 mV
     - in the thresholds above, which are read from the decisions with the latch's own kick; the dependence
       on common mode is not measured on its own
   * - total (worst-case sum)
     - 96 mV
     - 57 mV

Flash thresholds
----------------

The flash has no redundancy, so each threshold must stay within +-50 mV of -Vref/2, 0 and +Vref/2 (project row
flash_threshold). The ``flash_thresholds`` bench finds the three thresholds behind stage 6, with clock_gen and
bias_gen and the rest of the converter's clock load lumped, and refers each to stage 6's residue at the flash's
sampling instant. Its searches end within 2 mV of each crossing.

.. list-table::
   :header-rows: 1

   * - Corner
     - fh
     - fm
     - fl
     - Worst error
   * - tt
     - 400.14 mV
     - -0.90 mV
     - -397.20 mV
     - 2.80 mV
   * - ss_hot
     - 401.23 mV
     - -1.87 mV
     - -397.38 mV
     - 2.62 mV
   * - ss_cold
     - 400.65 mV
     - 2.86 mV
     - -397.51 mV
     - 2.86 mV
   * - ff_cold
     - 399.68 mV
     - -0.51 mV
     - -397.12 mV
     - 2.88 mV

These are nominal runs (``signoff sim``, no mismatch, schematic). Under mismatch, 30 samples at tt read a sigma
of 10.3 mV for fh, 8.2 mV for fm and 6.8 mV for fl, and a worst error of 23.9 mV over all samples and thresholds
(10.3 mV on average), inside the +-50 mV. The CI run of ``signoff run``, with the bench's present 2 ns step cap,
reads a worst error of 21.37 mV (row flash_threshold). The sigma of fh rests on 30 samples, so three sigma of it (31 mV) is
the more cautious bound.

Long record on the model
------------------------

The model row (4096 points, bin 2047, ss_hot, mismatch and noise) leaves 9.5e-6 V^2 for everything but
quantization at 43 dB. ``make model-sweeps`` (commit 75312ef, model, nominal characterisation at each corner)
runs the model with one group of characterised parameters at a time, the rest ideal, and reads the error power
that each group adds at 7.5 MHz and -1 dBFS:

.. list-table::
   :header-rows: 1

   * - Error, input referred
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - noise (``.noise`` and kT/C, an estimate)
     - 1.6e-7 V^2
     - 2.0e-7 V^2
     - 1.4e-7 V^2
     - 1.4e-7 V^2
   * - input tracking
     - 3.6e-8 V^2
     - 1.5e-8 V^2
     - 7.2e-9 V^2
     - 2.5e-9 V^2
   * - finite gain, capacitor ratio and OTA nonlinearity
     - 1.7e-8 V^2
     - 1.8e-8 V^2
     - 1.4e-8 V^2
     - 2.1e-8 V^2
   * - incomplete settling
     - 0
     - 0
     - 0
     - 0
   * - stage offsets and the middle DAC level
     - 3.1e-7 V^2
     - 2.6e-7 V^2
     - 2.2e-7 V^2
     - 3.9e-7 V^2
   * - comparator and flash thresholds
     - 1.8e-9 V^2
     - 1.8e-9 V^2
     - 1.7e-9 V^2
     - 1.8e-9 V^2
   * - all together
     - 4.9e-7 V^2
     - 4.7e-7 V^2
     - 3.8e-7 V^2
     - 5.7e-7 V^2

Quantization on this record is 3.4e-6 V^2. The largest analog term is the middle-branch offset of the drawn
stage 1 (2.4 to 3.3 mV at its output), which the plan did not allocate (``doc/design_notes.rst``, Stage-1
layout); it takes about a tenth of the 3.5e-6 V^2 margin at most. Settling reads zero because the
residue moves by less than ngspice's own tolerance over the last 2 ns of every hold window.

