Design review
=============

The plan was reviewed before any design work by reviewers who had only the requirements and the plan. They worked
concrete cases by hand from the kit's model parameters and reported the faults below, each with its failing case.
The plan was corrected for every one of them. The last column names the bench or run of this project that covers
the finding now.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 30 21

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - SC CMFB on the first-stage NMOS load gates gave a positive DC common-mode loop gain (about +0.7 A1 A2), so
       every output latched near a rail from a zero start.
     - serious
     - The CMFB drives the second-stage PMOS current-source gates (one inversion). The first stage holds its own
       common mode. Refresh caps sit between vcm and a replica bias, Cr >= 0.55 Cc.
     - ``loops`` prints the sign of each DC CM loop gain before ``cm_pm_min_deg`` (row pm_common_mode); ``adc``
       prints ``cm_error_mv`` from a zero start (row cm_startup). Both run in CI at every corner.
   * - R2
     - The flash sampled on phi2 while stage 6 was shorted, so its code carried nothing and an ideal pipeline read
       43.0 to 44.4 dB on the 64-point record.
     - serious
     - Each block samples in its predecessor's hold phase. The flash tracks on p1 and latches on l1; the
       correction aligns its bits with stage 6.
     - ``adc`` at tt (row sndr_typical) in CI. ``correction_bench`` checks every code of the model's input range
       against the ideal code, with the flash in each of its four codes (row correction_bench) in CI.
   * - R3
     - At ss_cold a transmission gate has a dead band near 1.0 V (Ron W about 200 kohm um); a 20 um input switch
       gave 34 dB from tracking alone.
     - serious
     - Switch sizes come from a Ron sweep over 0.45 to 1.35 V at ss_cold; input and flip switches have Ron <=
       1 kohm at the weak point. Comparator input networks are scaled copies of the MDAC network. D = 0 uses split
       Cs halves.
     - ``switches`` (rows switch_time_constant and tracking_spread) at every corner, and ``adc`` at ss_cold (row
       sndr), in CI; ``adc_nyquist`` at ss_cold outside CI.
   * - R4
     - With vcmi at 0.45 V the PMOS input pair left its tail 0.03 to 0.14 V of VSD at ss_cold.
     - moderate
     - vcmi is about 0.25 V; the OTA budget asks for tail VSD >= 0.2 V at ss_cold.
     - ``ota1_loop`` prints ``tail_vsd_v`` at every corner in CI.
   * - R5
     - The model bench was costed at 3 minutes a sample where it needs about 20, putting a signoff pass at 49
       minutes or more on 8 cores.
     - serious
     - One characterisation per sample for all stages and comparators, thresholds by successive approximation;
       planted faults aim at short benches.
     - ``.ci/run`` prints ``ci_wall_time_s`` at every landing. The characterisation runs as three transient decks
       and three noise decks, about 4 minutes a sample on one thread (``doc/design_notes.rst``, Model
       characterisation), so the model row costs about 40 CPU-minutes and its planted fault as much again.
   * - R6
     - An ideal quantizer reads 47.7 to 51.0 dB on bin 19 of 64, not 48.9 dB; a 0.3 LSB offset difference between
       model and transistors moves the 64-point SNDR by more than 1.5 dB.
     - moderate
     - The 64-point rows are budgeted from 47.7 dB. The model reproduces offset within 0.1 LSB and delay within 20 ps.
     - Error budget in ``doc/error_budget.rst``; ``tests/test_spectrum.py`` checks the ideal 64-point figure. The
       ``agreement`` bench prints the offset and sampling-instant differences beside ``delta_db`` (rows
       model_agreement, model_offset_agreement and model_delay_agreement) in CI.
   * - R7
     - Cth = Cin/4 of about 6 fF is below the smallest MIM unit, and a mixed-size ratio moves the threshold by
       +-9 mV across cap corners.
     - minor
     - Cth is one 2 x 2 um unit and Cin four such units, all drawn as separate instances.
     - ``comparator_offset`` prints ``threshold_mv`` beside ``offset_mv`` (row comparator_offset, 30 samples at tt).
   * - R8
     - The flash has no redundancy; with +-200 mV threshold errors the long record reads 42.3 dB.
     - minor
     - Flash thresholds within +-50 mV.
     - ``flash_thresholds`` measures the three thresholds behind stage 6 under 30 mismatch samples at tt (row
       flash_threshold, 50 mV) in CI. The ``model`` bench takes each sample's flash thresholds from its own
       characterisation (row model_sndr_nyquist, 10 samples at ss_hot).
   * - R9
     - The stage-1 kT/C figure at 105 C was the 27 C value.
     - minor
     - Corrected to 2.6e-8 V^2.
     - ``doc/error_budget.rst``.
   * - R10
     - An ideal quantizer reads only 52 to 58.3 dB SFDR on bin 19 of 64, so the 58 dB stretch row can print unmet
       with perfect blocks.
     - minor
     - The row is printed and tracked and sets no design target.
     - ``adc`` at tt prints ``sfdr_db`` (stretch row sfdr).
   * - R11
     - Charging a 5 pF mirror gate from the 10 uA reference takes about 0.65 us, already 10 cycles.
     - moderate
     - Each block gets a distribution current and its own diode; every bias node settles within 1 % three cycles
       after vdd reaches 90 %.
     - ``adc`` starts supply, references, bias and clock from zero (``cm_error_mv``, row cm_startup).

The first cut was reviewed in the same way, by reading its netlists and benches and the waveforms of a CI run,
with one residue run at tight tolerances. Its findings follow.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 30 21

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - Every comparator kept its track switches closed until the latch decided, 0.3 to 0.8 ns after the main phase
       fell, when the residue it read had already jumped by about 30 % and the stage-1 input pins carried up to
       79 mV of kick.
     - serious
     - The comparator samples on its top plates and opens them on the early phase, so it decides on the charge
       held at the end of the preceding hold phase (see the comparator notes in ``doc/design_notes.rst``).
     - ``comparator_offset`` holds a comparator of stage 1 behind the real input network, clocks and clock loads
       (row comparator_offset, 30 samples at tt); ``flash_thresholds`` measures the flash behind stage 6 (row
       flash_threshold); both in CI. The model's characterisation reads every threshold behind its preceding
       stage, except those of stages 3 and 5, which sit behind the bench's driver (``doc/design_notes.rst``).
   * - R13
     - The residue row passed at ff_cold by 0.03 mV at reltol 1e-3 and a 0.5 ns step cap; at reltol 1e-4 and a
       0.1 ns cap the same bench read 3.25 mV.
     - serious
     - The residue bench runs at reltol 1e-4 with a 0.1 ns step cap, and was checked once against reltol 1e-5 and a
       0.05 ns cap (within 0.002 mV).
     - ``residue`` (row residue) at every corner in CI.
   * - R14
     - The residue bench took its ideal from the input pins, where the converter's own kick added 0.4 to 0.7 mV
       that the gain of two doubled.
     - serious
     - The ideal comes from the driven input and references; the kick at the pins is printed as ``kick_mv``.
     - ``residue`` in CI prints ``error_mv`` and ``kick_mv`` at every corner.
   * - R15
     - Each OTA's output common mode rested on an open-loop replica bias, about 2.8 to 4 mV sigma under mismatch on
       top of a nominal 5 to 7 mV.
     - moderate
     - vbpref follows cmc inside each OTA, so the refresh level is the one the sources need, and a switch shorts
       the first-stage outputs while sampling.
     - ``common_mode`` under 30 mismatch samples at tt (row cm_mismatch, 10 mV) in CI; ``adc`` prints
       ``cm_error_mv`` at every corner (row cm_startup).
   * - R16
     - switch_ron counted the 90 um half-capacitor switches at half their resistance (1.72 kohm printed as
       0.86 kohm at ss_cold).
     - moderate
     - The row is now the worst on-resistance times the capacitance that each switch drives.
     - ``switches`` prints ``ron_max_ohm`` and ``tau_max_ps`` (row switch_time_constant, 200 ps) in CI.
