ITARO-FLIP datasheet
====================

ITARO-FLIP is an 8-bit, 15 MS/s pipelined ADC hard IP for SKY130 at 1.8 V, made for the receive path of a
single-pair industrial Ethernet PHY. It converts a 1.6 Vpp differential input around 0.9 V and puts out an
offset-binary code on every rising edge of its data clock, five clock periods after the input was sampled.

The front end has no sample-and-hold amplifier. In the first stage both capacitors of each side, Cs and Cf,
sample the input on their bottom plates, and in the hold phase Cf flips into the feedback of a fully differential
amplifier while Cs is driven to +Vref, 0 or -Vref, for a residue of 2 Vin - D Vref (Vref is 0.8 V differential).
Two StrongARM comparators sample the same input through networks scaled from the stage's own, at thresholds of
+-Vref/4. Five more 1.5-bit stages (Cs = Cf = 100 fF in stage 2 and 50 fF in stages 3 to 6) and a 2-bit flash
follow, and the 1.5-bit redundancy absorbs up to +-200 mV of threshold error in every stage. Every amplifier is a
two-stage Miller-compensated OTA with switched-capacitor common-mode feedback, and every switch a transmission
gate. A small block of logic aligns the fifteen decision bits on both edges of dclk and adds them into the
output code.

Stage 1 is drawn in Magic, and every figure marked "extracted" below simulates its extracted netlist (capacitance
only). The other blocks are schematics with junction areas and estimated wire loads.

Block diagram
-------------

::

              clk ──> clock_gen ──> p1, p1e, p2, p2e (+ complements), l1, l2, dclk
            ibias ──> bias_gen  ──> OTA distribution currents, vcmi
   inp,inn ──> [stage1: flip-around MDAC + 2 comparators] ─r1─> [stage2] ─> [stage3] ─> ... [stage6] ─r6─> [flash]
                     │ 2b                                        │ 2b       │ 2b            │ 2b          │ 3b
                     └───────────────────── 15 raw bits ─────────┴──────────┴───────────────┴─────────────┘
                                                                 │
                                               correction (sky130_fd_sc_hd) ──> dout[7:0], valid

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - vdd, vss
     - supply
     - 1.71 to 1.89 V
     - analog core, clock generator and switch drivers
   * - inp, inn
     - input
     - 0.9 V common mode, 1.6 Vpp differential full scale
     - signal input; the characterisation drives it through 200 ohm per side
   * - refp, refn
     - input
     - 1.3 V and 0.5 V
     - references (Vref = 0.8 V differential), driven through 10 ohm
   * - vcm
     - input
     - 0.9 V
     - common-mode reference of the amplifiers and the comparators
   * - ibias
     - input
     - 10 uA into the block
     - the only bias current
   * - clk
     - input
     - CMOS, 50 % duty, 15 MS/s (20 MS/s stretch)
     - sampling clock, driven through 50 ohm with 1 ns edges
   * - rst_n
     - input
     - CMOS, active low
     - asynchronous reset of the correction logic; release it from logic clocked on dclk's rising edge
   * - dclk
     - output
     - CMOS
     - data clock from the clock generator
   * - dout[7:0]
     - output
     - CMOS
     - corrected code, offset binary, registered on dclk's rising edge
   * - valid
     - output
     - CMOS
     - high once the pipeline has filled after reset

Timing
------

The clock generator cuts clk into two non-overlapping phases, p1 and p2, with a gap of about 1 ns, and early
copies p1e and p2e that fall 0.3 to 0.6 ns ahead, so every stage samples on its bottom plates. Stage 1, stage 3,
stage 5 and the flash sample during p1 and hold during p2; the even stages do the reverse, so each block samples
while its predecessor holds. Stage 1 takes its sample when p1e falls, half a period and about 1.4 ns after the
rising edge of clk, and the effective sampling instant lies 0.76 to 0.94 ns before that fall, the tracking delay
of the input network driven through 200 ohm. The hold window of every stage is at least 31 ns at 15 MS/s.

The correction logic takes the odd stages' and the flash's decisions on the rising edge of dclk and the even
stages' on the falling edge, delays each stage's bits until the flash's bits of the same sample arrive, and adds
them with weights of 64, 32, 16, 8, 4 and 2 (stage bits) and 1 (flash). The code of a sample taken in clock
cycle n is on dout after the rising edge of dclk in cycle n + 5, and is clipped to 0 and 255.

.. image:: adc_residue.png

The plot shows the last three cycles of the ``adc`` bench at tt with stage 1 extracted (CI run of commit b11dc4b,
whose circuits are unchanged since): the input, stage 1's residue, the two phases and stage 1's decisions.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Sampling rate
     - 15 MS/s (20 MS/s stretch)
   * - Latency
     - 5 rising edges of dclk from the sampling edge to dout
   * - valid after reset is released
     - low for exactly 5 rising edges of dclk, then high
   * - rst_n
     - asserted asynchronously; released synchronously to the rising edge of dclk
   * - Output coding
     - offset binary, 0 at -0.8 V and 255 at +0.8 V differential

Supplies, references and bias
-----------------------------

The converter runs from one supply of 1.71 to 1.89 V over -40 to 105 C. The references refp (1.3 V), refn (0.5 V)
and vcm (0.9 V) must be driven from sources of 10 ohm or less; the DAC switches draw their charge from them at each
hold edge, and the average current is small (under 0.01 mW together). bias_gen mirrors the single 10 uA into
ibias into a distribution current for each stage (10 uA to stage 1, 5 uA to each of the others) and into vcmi,
the OTA input common mode of about 0.25 V, so no large mirror gate is charged from the reference.

Every figure below says where it comes from: the schematic, the extracted stage 1 (with every other block a
schematic), or the real-number model, and the run that made it.

Performance
-----------

Every row of the specification, with the project's own rows, from ``.ci/run`` on a clean clone of commit 26463d1
(``signoff run signoff/itaro_flip.toml``, SIGNOFF PASS on every row, the two stretch rows printed). Later commits
change only how many runs go side by side (signoff's own runs, the characterisation decks, and the agreement
bench's two parts) and the documents. "Extracted" means that stage 1 is its extracted layout and every other block a schematic. Corners:
tt 1.80 V 27 C; ss_hot 1.71 V 105 C; ss_cold 1.71 V -40 C; ff_cold 1.89 V -40 C.

.. list-table::
   :header-rows: 1
   :widths: 30 12 9 9 9 9 14

   * - Row (bench)
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Netlist
   * - SNDR, 15 MS/s, bin 19 of 64, -1 dBFS (``adc``)
     - >= 45 dB at tt, >= 43 dB
     - 47.12 dB
     - 47.05 dB
     - 49.99 dB
     - 47.93 dB
     - extracted
   * - SFDR, same record, stretch (``adc``)
     - >= 58 dB at tt
     - 56.23 dB, missed
     - 54.38 dB
     - 58.68 dB
     - 55.14 dB
     - extracted
   * - Output common mode from the 10th cycle (``adc``)
     - <= 10 mV
     - 3.14 mV
     - 3.51 mV
     - 7.54 mV
     - 3.19 mV
     - extracted
   * - Power, analog, clock and references (``adc``)
     - <= 18 mW at tt
     - 6.26 mW
     - 5.90 mW
     - 6.00 mW
     - 6.62 mW
     - extracted
   * - SNDR at 20 MS/s, stretch (``adc20``)
     - >= 43 dB
     - 48.05 dB
     - 48.34 dB
     - 48.41 dB
     - 47.74 dB
     - extracted
   * - First-stage residue error, 31 ns hold, both steps (``residue``)
     - <= 3.2 mV
     - 0.54 mV
     - 0.49 mV
     - 1.17 mV
     - 0.49 mV
     - extracted
   * - First-stage phase margin, loaded by stage 2 (``ota1_loop``)
     - >= 60 deg
     - 78.2 deg
     - 82.9 deg
     - 79.5 deg
     - 72.4 deg
     - extracted
   * - Comparator offset sigma, 30 samples (``comparator_offset``)
     - <= 20 mV at tt
     - 16.5 mV
     -
     -
     -
     - extracted
   * - Lowest phase margin, stages 2 to 6 (``loops``)
     - >= 60 deg
     - 72.1 deg
     - 77.6 deg
     - 83.0 deg
     - 68.2 deg
     - schematic
   * - Lowest common-mode loop margin, six OTAs (``loops``)
     - >= 45 deg
     - 85.4 deg
     - 87.6 deg
     - 86.2 deg
     - 84.3 deg
     - schematic
   * - SNDR, 4096 points, bin 2047 (7.5 MHz), mismatch and noise, 10 samples (``model``)
     - >= 43 dB at ss_hot
     -
     - 48.03 dB, worst
     -
     -
     - model, characterised on the extracted stage 1
   * - Model against transistors, 64-point record, noise off (``agreement``)
     - <= 1.5 dB at tt
     - 0.016 dB
     -
     -
     -
     - model and extracted
   * - Model offset against the converter's (``agreement``, project row)
     - <= 0.1 LSB
     - 0.000 LSB
     -
     -
     -
     - model and extracted
   * - Model sampling instant against the converter's (``agreement``, project row)
     - <= 20 ps
     - 17.0 ps
     -
     -
     -
     - model and extracted
   * - Correction testbench failures (``correction_bench``)
     - 0
     - 0
     -
     -
     -
     - RTL
   * - Unknown outputs after reset (``correction_reset``)
     - 0
     - 0
     -
     -
     -
     - RTL
   * - Setup slack, routed, slow and fast views, 5 % derate (``correction_flow``)
     - >= 0
     - 25.57 ns
     -
     -
     -
     - routed netlist
   * - Hold slack, same (``correction_flow``)
     - >= 0
     - 0.114 ns
     -
     -
     -
     - routed netlist
   * - Routing and antenna violations (``correction_flow``)
     - 0
     - 0
     -
     -
     -
     - routed layout
   * - Testbench failures on the routed netlist (``correction_flow``, project row)
     - 0
     - 0
     -
     -
     -
     - routed netlist
   * - Stage-1 switch Ron C, worst over 0.45 to 1.35 V (``switches``, project row)
     - <= 200 ps
     - 11.2 ps
     - 13.4 ps
     - 171.7 ps
     - 8.4 ps
     - schematic
   * - Stage-1 tracking delay spread, 0.5 to 1.3 V (``switches``, project row)
     - <= 50 ps
     - 9.8 ps
     - 10.6 ps
     - 44.5 ps
     - 8.1 ps
     - schematic
   * - Flash threshold error, worst of 30 samples (``flash_thresholds``, project row)
     - <= 50 mV at tt
     - 21.4 mV
     -
     -
     -
     - schematic
   * - Amplifier common mode, worst of 30 samples (``common_mode``, project row)
     - <= 10 mV at tt
     - 3.75 mV
     -
     -
     -
     - schematic

The first-stage layout passes DRC (Magic and the kit's KLayout deck) and LVS in ``signoff run
signoff/stage1.toml``, which also holds the phase-margin row on the extracted netlist. The planted faults were
caught in the same run: a slipped Miller capacitor in ota3 (``loops``), a slipped feedback capacitor in stage 2
(the model row), a stage-2 delay line one register short (``correction_bench``) and swapped phase labels in the
layout (LVS).

.. image:: adc_spectrum.png

.. image:: model_spectrum.png

The model
---------

The real-number model (``model/``) is SystemVerilog. Each stage computes its residue as
G x + C x^3 - Gdac D Vref + offset, with a further offset on its middle branch (D = 0), less its settling error,
and adds its noise at its input; the comparators and the flash use their measured thresholds, and stage 1 samples
the sine at the characterised instant with a tracking delay that depends on the input level. Its codes go through
``rtl/correction.sv``, the logic that the transistor transients run through d_cosim. Every parameter comes from
the ``characterise`` decks at the same corner and with the same mismatch sample (``model/characterise.py``):
three transient decks that drive each stage from the bench through 200 ohm and read its residue 31 ns into the
hold phase, find every comparator threshold by successive approximation behind the stage that drives it (the
stage-3 and stage-5 comparators behind the bench's driver), and ramp stage 1's input through its sampling edge
for the tracking delay, and three ``.noise`` decks of the stages in their hold-phase feedback.

The ten mismatch samples of the model row at ss_hot (CI run of commit 26463d1, model, each characterised with
its own mismatch; noise on, seeded by the sample):

.. list-table::
   :header-rows: 1

   * - Sample
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
     - 10
   * - SNDR (dB)
     - 48.12
     - 48.21
     - 48.44
     - 48.29
     - 48.10
     - 48.03
     - 48.26
     - 48.24
     - 48.36
     - 48.20
   * - SFDR (dB)
     - 62.3
     - 62.5
     - 64.4
     - 64.8
     - 62.8
     - 62.3
     - 64.0
     - 61.2
     - 64.3
     - 60.8
   * - stage-1 residue offset at its output (mV)
     - 10.8
     - -0.9
     - -3.5
     - -5.3
     - -11.6
     - 14.2
     - -0.7
     - -0.2
     - 1.4
     - -9.4

On the typical 64-point record with noise off, the model reads 47.14 dB against the converter's 47.12 dB, and
4 of the 64 codes differ, each by one. Both records fit an input-referred offset of -0.0625 LSB. The model's
sampling instant comes from the characterisation (34.752 ns after the rising edge of clk, less a tracking delay
of 0.76 to 0.78 ns at tt), and the converter's own instant, found by inverting its stage-1 residue through the
characterised transfer, lies 17.0 ps earlier. The 20 ps limit on that difference has little margin; the
characterisation itself reads a 35 ps later instant at reltol 1e-4 and a 0.1 ns step cap, so the model takes
its parameters at the converter bench's settings.

Sweeps on the model
-------------------

The long records use the model with its noise on (seed 1), from a nominal characterisation at each corner
(``make model-sweeps`` at commit 75312ef, model): SNDR over eleven frequencies from 11 kHz to 7.5 MHz at -1 dBFS
and over nine levels at 7.5 MHz, both on the 4096-point record, and DNL and INL from a code-density test of
131,072 samples of a sine over-driven by 2 %.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lowest SNDR over frequency (dB)
     - SNDR at 7.5 MHz, -1 dBFS (dB)
     - Peak SNDR over level (dB)
     - DNL (LSB)
     - INL (LSB)
     - Missing codes
   * - tt
     - 48.15
     - 48.16
     - 48.91
     - -0.26 / +0.15
     - 0.26
     - 0
   * - ss_hot
     - 48.15
     - 48.18
     - 48.91
     - -0.24 / +0.15
     - 0.25
     - 0
   * - ss_cold
     - 48.28
     - 48.28
     - 49.02
     - -0.33 / +0.04
     - 0.26
     - 0
   * - ff_cold
     - 48.05
     - 48.07
     - 48.95
     - -0.31 / +0.18
     - 0.28
     - 0

SNDR stays within 0.11 dB over frequency at every corner; the tracking delay moves by only 13 to 24 ps over the
input range, too little to show at 8 bits. DNL and INL are set by the middle branch of the drawn stage 1 (see Open items): the codes
that stage 1 moves between its branches, near 96 and 160, show the step of about 0.23 LSB.

.. image:: model_sndr.png

.. image:: model_dnl_inl.png

Error budget
------------

The budget (``doc/error_budget.rst``) allocates the long-record row's 9.5e-6 V^2 of error, input referred, at
ss_hot and 7.5 MHz. Beside each allocation stands the error power that the model reads with that group of
characterised parameters alone and the rest ideal, on the 4096-point record at -1 dBFS (``make model-sweeps``,
model, nominal characterisation at ss_hot). The first-stage residue table of the budget is measured by the
``residue`` bench (Performance).

.. list-table::
   :header-rows: 1

   * - Error, input referred, ss_hot, 7.5 MHz
     - Allocation
     - Model
   * - kT/C and OTA noise of all stages (``.noise`` estimate)
     - 1.0e-6 V^2
     - 2.0e-7 V^2
   * - input tracking distortion
     - 1.5e-6 V^2
     - 1.5e-8 V^2
   * - finite gain and OTA nonlinearity
     - 1.5e-6 V^2
     - 1.8e-8 V^2
   * - incomplete settling
     - 1.5e-6 V^2
     - 0 (below the simulator's tolerance, see the design notes)
   * - capacitor mismatch
     - 0.5e-6 V^2
     - in the gain row above for each mismatch sample
   * - stage offsets and the middle DAC level (not allocated)
     -
     - 2.6e-7 V^2
   * - comparator and flash thresholds (inside the redundancy)
     -
     - 1.8e-9 V^2
   * - all together
     - 6.0e-6 V^2 and 3.5e-6 V^2 of margin
     - 4.7e-7 V^2

Quantization on this record is 3.4e-6 V^2. The middle-branch offset of the drawn stage 1 was not in the plan's
budget; it is the largest error after quantization at every corner, and still uses under a tenth of the margin.

Power
-----

Supply power at tt by block, from ``make datasheet-runs`` (the ``power`` deck of ``benches/datasheet.toml``:
the converter's blocks each fed through its own ammeter, 20 cycles after start-up, stage 1 extracted, commit
5c32232). The sum matches the ``adc`` bench's total of 6.26 mW within 0.1 %. The correction logic is not in
the transistor netlist and is not counted.

.. list-table::
   :header-rows: 1

   * - Block
     - Power at tt
     - Allocation
   * - stage 1 (ota1, cmfb1, switches, two comparators)
     - 1.85 mW
     - 1.8 mW
   * - stage 2
     - 1.03 mW
     - 0.8 mW
   * - stages 3 to 6
     - 2.85 mW (0.71 to 0.72 mW each)
     - 1.6 mW
   * - flash
     - 0.04 mW
     - (in the comparators' 0.2 mW)
   * - clock_gen
     - 0.39 mW
     - 0.8 mW
   * - bias_gen and ibias
     - 0.09 mW
     - 0.2 mW
   * - references refp, refn and vcm
     - 0.01 mW
     -
   * - total
     - 6.26 mW
     - 5.4 mW, against the 18 mW limit

Stages 2 to 6 take more than their allocations in the plan (1.03 and 2.85 mW against 0.8 and 1.6 mW), and the
clock generator and bias less. At 6.26 mW the converter uses about a third of the limit.

Noise
-----

ngspice has no periodic noise analysis, so the noise is an estimate: ``.noise`` of each stage in its hold-phase
feedback, loaded by its next stage, integrated from 100 kHz to 10 GHz and referred to its input, plus the
sampled kT/C noise of its capacitors at the corner's temperature (``signoff sim signoff/itaro_flip.toml
characterise``, nominal, at commit 75312ef; stage 1 extracted). The model adds both at each stage's input from a
seeded Gaussian.

.. list-table::
   :header-rows: 1

   * - Input referred, rms
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - stage 1, OTA / kT/C
     - 270 / 144 uV
     - 304 / 162 uV
     - 263 / 127 uV
     - 252 / 127 uV
   * - stage 2, OTA / kT/C
     - 306 / 204 uV
     - 323 / 228 uV
     - 271 / 179 uV
     - 296 / 179 uV
   * - each of stages 3 to 6, OTA / kT/C
     - 367 / 288 uV
     - 380 / 323 uV
     - 323 / 254 uV
     - 363 / 254 uV
   * - whole converter, referred to its input
     - 1.46e-7 V^2
     - 1.79e-7 V^2
     - 1.26e-7 V^2
     - 1.26e-7 V^2

The whole converter's noise is about 0.38 mV rms, under a tenth of an LSB, against 1.0e-6 V^2 in the budget.

Correction logic
----------------

The correction logic (``rtl/correction.sv``, 51 registers) is synthesised and routed by the kit's stock
OpenROAD flow on sky130hd (``flow/run.sh``, bench ``correction_flow``), timed with the slow (ss, 1.60 V, -40 C)
and fast (ff, 1.95 V, -40 C) Liberty views one at a time, each with a 5 % derate. The kit's cold slow view is
slower than its hot one (an inverter by about 20 %), and both views lie outside the 1.71 to 1.89 V supply, so
the timing is pessimistic. Inputs are taken as settled 5 ns after the dclk edge opposite their capture edge.

.. list-table::
   :header-rows: 1

   * - Figure (``correction_flow``, CI run of commit 26463d1)
     - Value
   * - Worst setup slack at 15 MS/s, slow and fast views
     - 25.57 ns
   * - Worst setup slack at 20 MS/s
     - 17.24 ns
   * - Worst hold slack (a register's own feedback, fast view)
     - 0.114 ns
   * - Routing DRC and antenna violations
     - 0
   * - Testbench failures on the routed netlist (kit's functional cell models)
     - 0
   * - Registers, cells with fill, area
     - 51, 462, 2,278 um2 at 61 % utilisation (``signoff sim ... correction_flow``)

The testbench (``tb/correction_bench.sv``) checks 4,287 codes of the model against the ideal code of its input,
with the comparator thresholds of every stage moved by up to 0.19 V (sets at both extremes and at random), inputs
beyond full scale clipped to 0 and 255, each stage's bits held unknown outside the window in which the correction
takes them (so a capture on the wrong edge fails), and valid held low for exactly five edges after each reset.
The reset test (``tb/correction_reset.sv``) finds no unknown output from the assertion of reset on.

Layout
------

Stage 1 (ota1, cmfb1, caps1, switches1, the two comparators and the DAC decoder) is drawn in Magic from the kit's
device generators by ``layout/`` (``make layout``): 174.2 by 249.0 um, 43,371 um2, with 3,578 fF of extracted
wiring capacitance. It passes DRC in Magic and in the kit's KLayout deck and matches its schematic in LVS
(``signoff run signoff/stage1.toml``). The capacitor array is a six-by-four common-centroid array with a ring of
dummies, ota1's input pair is common centroid with end dummies, and the two halves of every differential path are
mirror images. The other blocks are not drawn; the correction logic has its routed layout from the flow.

.. image:: stage1_layout.png

Open items
----------

``signoff/pending`` lists every row of the specification that is not met; CI prints it after every run. After
the CI run above it holds none: every binding row is met. The SFDR stretch row reads 56.2 dB against 58 dB at tt
and is printed as missed; the plan's review showed that an ideal quantizer reads only 52 to 58 dB on this record.
The points below are not rows of the specification, and each is written down in
``doc/design_notes.rst``:

- The middle branch (D = 0) of the drawn stage 1 sits 2.4 to 3.3 mV low at its output (-2.90 mV at tt), against
  +-0.54 mV on the outer branches, from unequal couplings of the two Cs halves to the summing nodes. It steps the
  transfer by about 0.23 LSB at +-Vref/4; on the 64-point record at tt the model reads 0.24 dB more SNDR without
  it, and on the long record it is the largest analog error (Error budget). The ``residue`` row reads only the
  outer branches.
- On the 64-point record the drawn stage 1 reads 3.3 dB less SNDR at tt than the schematic. Most of it is the
  record's own sensitivity to the sampling instant: the extracted input network samples 120 ps earlier, and an
  ideal quantizer at the two instants reads 48.1 and 50.0 dB. The long record is not sensitive to it.
- The comparator offset sigma of the drawn stage 1 is about twice the schematic's (16.5 against 7.9 mV), inside
  the 20 mV row; its cause is not traced. The comparator's input pair has no dummies.
- The converter transient takes 14 to 26 minutes on one thread, more than the plan's 12 minutes, and CI takes
  44.4 minutes on 8 cores (commit fe3871b), under the 45-minute ceiling but more than the 30 minutes it aims at.
- The comparator thresholds of stages 3 and 5 are characterised behind the bench's driver, not behind their
  preceding stage, and every stage threshold is found within +-10 mV (the flash within +-2 mV).
- The correction logic has no reset synchroniser; rst_n must be released from logic clocked on dclk's rising
  edge.
