# ITARO-FLIP

ITARO-FLIP is an 8-bit, 15 MS/s pipelined ADC hard IP on SKY130 at 1.8 V, for the receive path of a single-pair
industrial Ethernet PHY. Its front end is a flip-around first stage with no sample-and-hold amplifier: both
capacitors of each side sample the input, and two comparators sample the same input through matched networks.
Five scaled 1.5-bit stages and a 2-bit flash follow, and a small block of logic aligns and adds the stage bits.
Every amplifier is a two-stage Miller-compensated fully differential OTA with switched-capacitor common-mode
feedback, every comparator a top-plate sampled StrongARM latch, and every switch a transmission gate.

## Block diagram

```
            clk ──> clock_gen ──> p1, p1e, p2, p2e (+ complements), l1, l2, dclk
          ibias ──> bias_gen  ──> OTA distribution currents, vcmi
 inp,inn ─200Ω─> [stage1: flip-around MDAC + 2 comparators] ─r1─> [stage2] ─> [stage3] ─> ... [stage6] ─r6─> [flash]
                        │ 2b                                          │ 2b       │ 2b             │ 2b         │ 3b
                        └──────────────────────── 15 raw bits ────────┴──────────┴────────────────┴────────────┘
                                                                   │
                                                  correction (SystemVerilog) ──> dout[7:0], valid
```

## Results

Stage 1 is drawn in Magic, and every bench that holds it simulates its extracted netlist (capacitance only);
every other block is a schematic. The four corner columns come from `.ci/run` on a clean clone of commit
b11dc4b (later commits change only documents and plots): `signoff run signoff/itaro_flip.toml` ended SIGNOFF
OPEN with every miss in `signoff/pending`, and `signoff run signoff/stage1.toml` ended SIGNOFF PASS. The column
"tt, schematic" comes from `signoff sim signoff/itaro_flip.toml BENCH --corner tt --schematic` on the same
circuits. Corners: tt 1.80 V 27 C; ss_hot 1.71 V 105 C; ss_cold 1.71 V -40 C; ff_cold 1.89 V -40 C.

| Figure | Limit | tt, schematic | tt | ss_hot | ss_cold | ff_cold | Bench |
|---|---|---|---|---|---|---|---|
| SNDR, 15 MS/s, bin 19 of 64, -1 dBFS | >= 45 dB at tt, >= 43 dB | 50.4 dB | 47.1 dB | 47.1 dB | 50.0 dB | 47.9 dB | adc |
| SFDR, same record (stretch) | >= 58 dB at tt | 56.1 dB | 56.2 dB | 54.4 dB | 58.7 dB | 55.1 dB | adc |
| Output common mode from the 10th cycle | <= 10 mV | 1.48 mV | 3.14 mV | 3.51 mV | 7.54 mV | 3.19 mV | adc |
| Power, analog, clock and references | <= 18 mW at tt | 6.19 mW | 6.26 mW | 5.90 mW | 6.00 mW | 6.62 mW | adc |
| SNDR at 20 MS/s (stretch) | >= 43 dB | | 48.1 dB | 48.3 dB | 48.4 dB | 47.7 dB | adc20 |
| First-stage residue error, 31 ns hold | <= 3.2 mV | 0.66 mV | 0.54 mV | 0.49 mV | 1.17 mV | 0.49 mV | residue |
| Kick of the input pins at sampling | | 0.23 mV | 0.67 mV | 0.51 mV | 0.82 mV | 0.87 mV | residue |
| First-stage phase margin, loaded by stage 2 | >= 60 deg | 77.8 deg | 78.2 deg | 82.9 deg | 79.5 deg | 72.4 deg | ota1_loop |
| Comparator offset sigma, stage 1, 30 samples | <= 20 mV at tt | 7.89 mV | 16.5 mV | | | | comparator_offset |
| Lowest phase margin, stages 2 to 6 | >= 60 deg | 72.1 deg | | 77.6 deg | 83.0 deg | 68.2 deg | loops |
| Lowest common-mode loop margin, six OTAs | >= 45 deg | 85.4 deg | | 87.6 deg | 86.2 deg | 84.3 deg | loops |
| Flash threshold error, worst of 30 samples | <= 50 mV at tt | 21.4 mV | | | | | flash_thresholds |
| Amplifier common mode, worst of 30 samples | <= 10 mV at tt | 3.75 mV | | | | | common_mode |
| Stage-1 switch Ron C, worst over 0.45 to 1.35 V | <= 200 ps | 11.2 ps | | 13.4 ps | 171.7 ps | 8.4 ps | switches |
| Stage-1 tracking delay spread, 0.5 to 1.3 V | <= 50 ps | 9.8 ps | | 10.6 ps | 44.5 ps | 8.1 ps | switches |

The benches loops, flash_thresholds, common_mode and switches hold no stage-1 layout, so their figures at every
corner are schematic ones, and they sit in the schematic column where they were run at tt. The first-stage
layout measures 174.2 by 249.0 um (43,371 um2) with 3,578 fF of extracted wiring capacitance, passes DRC in Magic
and in the kit's KLayout deck and matches its schematic in LVS. Both planted faults (a slipped Miller capacitor
in ota3 and swapped phase labels in the layout) were caught in the same CI run.

On the extracted stage 1 the converter reads 3.3 dB less SNDR at tt than on the schematic, with odd
harmonics of the input near 56 to 58 dBc, and the comparator offset sigma is about 2.1 times the schematic's.
Both rows are met, and both are open points for the next revision of the layout (see `doc/design_notes.rst`).

Rows of the specification not met or not built yet are listed, with their reasons, in `signoff/pending`; CI
prints that list after every run. The rows of the real-number model are among them.
The same benches at eight crossed corners (`make crossed`, schematic) are in `doc/crossed_corners.rst`, and
none of them missed a limit.

In that CI run the converter transient (about 1,480 MOSFETs, 74 clock cycles at 15 MS/s) took 14.0 to 15.6
minutes on one thread at tt, ss_hot and ss_cold and 28.3 minutes at ff_cold, with eight converter runs side by
side on an 8-core machine. At 20 MS/s (82 cycles) it took 14.4 to 16.0 and 30.6 minutes. The whole CI run took
2,028 s. The clock generator's edges and the Newton iterations at -40 C bound that time (the converter transient
entry in `doc/design_notes.rst`).

The correction logic (51 registers) goes through the kit's stock ORFS flow on sky130hd (`make flow`, about
3 minutes on one core). In `signoff sim`, timed on the routed netlist at the slow (ss, 1.60 V, -40 C) and fast
(ff, 1.95 V, -40 C) Liberty views with a 5 % derate, its worst setup slack is 25.6 ns at 15 MS/s and 17.2 ns at
20 MS/s, its worst hold slack is 0.11 ns, and routing leaves no DRC or antenna violation. The testbench around
the model checks 4,287 codes with no failure, on the RTL and on the routed netlist alike, and counts 1,974
failures with the planted logic fault (stage 2 added one register early). The reset test finds no unknown output.

![Output spectrum at tt](doc/adc_spectrum.png)

![Stage-1 residue and clock phases at tt](doc/adc_residue.png)

![Stage-1 layout, 174.2 x 249.0 um](doc/stage1_layout.png)

### Power by block and residue transfer

`make datasheet-runs` runs two benches of `benches/datasheet.toml` at tt on the extracted stage 1, outside CI.
The power bench repeats the top level with a supply source for each block and averages the last 20 of 30 cycles
of the same converter run (5.7 minutes on one thread).

| Block | Power at tt |
|---|---|
| clock_gen | 0.39 mW |
| bias_gen, with the 10 uA ibias drawn from vdd | 0.09 mW |
| Stage 1 | 1.85 mW |
| Stage 2 | 1.03 mW |
| Stages 3 to 6 | 2.85 mW (0.71 to 0.72 mW each) |
| Flash | 0.04 mW |
| References (refp, refn and vcm) | 0.01 mW |
| Sum | 6.26 mW |

The sum (6.2599 mW) matches the 6.26 mW of the `adc` bench to within its rounding, less than 0.1 %, although it
averages 20 cycles instead of 64. The six stages take 92 % of it. The references refn and vcm take in a little
power (2.6 and 1.0 uW), which the sum counts as negative.

The residue transfer bench drives stage 1, loaded by stage 2, with a staircase of 40 levels from -0.8 to +0.8 V
and reads the residue at the end of each hold window (3.6 minutes). On the outer branches the residue stays within
0.54 mV of 2x - D Vref. The middle branch (D = 0) sits 2.8 to 3.2 mV low, while the schematic keeps every branch
within 0.67 mV, so the offset comes from the layout. The residue therefore steps by 2.5 and 3.4 mV at -Vref/4
and +Vref/4, about 0.2 and 0.3 LSB referred to the input. Redundancy corrects the comparators' thresholds but not
such an error of the DAC level, and the `residue` row, read at full-scale steps alone, does not see it.

![First-stage residue transfer at tt, extracted stage 1](doc/residue_transfer.png)

## Use

Two commands do all the set-up on a fresh machine (they install the Python packages, build the correction
logic's simulation model and draw the stage-1 layout from source):

| Command | What it does |
|---|---|
| `make adc` | runs the whole converter at tt and prints SNDR, SFDR, power and the common-mode error |
| `make test` | everything CI runs: pytest, the stage-1 layout, then `signoff run` on each configuration in `signoff/`, then the pending list |
| `make layout` | draws stage 1 into `build/layout` with Magic |
| `make layout-plot` | renders `doc/stage1_layout.png` from that layout (KLayout's Python module, `$PYTHON_EXE`) |
| `make datasheet-runs` | power by block and the first-stage residue transfer at tt, outside CI, and `doc/residue_transfer.png` |
| `make crossed` | each block's shortest bench at the crossed corners, outside CI, into `doc/crossed_corners.rst` |
| `make flow` | places and routes the correction logic into `build/flow`, then prints its slacks, violations and gate-level failures |
| `make correction-bench`, `make correction-reset` | the logic's testbench around the model and its reset test, in Icarus |

The project needs these tools on the machine: ngspice 45 with XSPICE and Icarus support (d_cosim), Icarus
Verilog, Magic, netgen, KLayout, the OpenROAD flow scripts under `$FLOW_HOME` (Yosys, OpenROAD), Python 3 with
pip, GNU make, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off command that runs the benches at every corner, checks the layout's DRC and LVS and holds each figure
to the specification. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means
that every miss stands in `signoff/pending` with its reason.

## Files

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a file; leaves are signoff cells, stage1, stage2, stage3, flash and itaro_flip are parents |
| `layout/` | one Magic script a stage-1 block, and `stage1.tcl`, which places and wires them |
| `benches/` | ngspice decks, one figure set each, the crossed corners and the datasheet runs |
| `rtl/`, `tb/` | correction logic, its d_cosim wrapper, its testbench around the model and its reset test |
| `flow/` | ORFS configuration, SDC and the script that runs the flow, times the routed block and simulates its netlist |
| `model/` | the real-number model (SystemVerilog), its characterisation script, the model and agreement benches and the model sweeps |
| `tools/` | spectrum and waveform measurement, the crossed-corner runner and the layout plot (Python), tested in `tests/` |
| `tests/` | unit tests of the tools, their cases, and the planted faults that `signoff run` applies to a copy |
| `signoff/` | configurations, the copy of the specification's limits, and the pending list |
| `doc/` | error budget, design review, design notes, crossed corners, and the plots above |

The converter plots are drawn by `tools/plot_adc.py` from the run folder of the `adc` bench (it needs the packages
of `requirements-plot.txt`), for example
`python3 tools/plot_adc.py build/signoff/itaro_flip.sim.adc/spec/adc/tt --out doc --title "adc bench, tt, schematic (signoff sim)"`.
