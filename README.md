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
every other block is a schematic. The corner columns come from `.ci/run` on a clean clone of commit 26463d1:
`signoff run signoff/itaro_flip.toml` met every row of the specification (the SFDR stretch row is printed as
missed), and `signoff run signoff/stage1.toml` ended SIGNOFF PASS. Later commits change only how many runs go
side by side (signoff's own runs, the characterisation decks, and the agreement bench's two parts) and documents. The column "tt, schematic" comes
from `signoff sim signoff/itaro_flip.toml BENCH --corner tt --schematic`. Corners: tt 1.80 V 27 C; ss_hot 1.71 V
105 C; ss_cold 1.71 V -40 C; ff_cold 1.89 V -40 C. `doc/datasheet.rst` has every row, the model's samples, the
sweeps, power by block, noise and the error budget.

| Figure | Limit | tt, schematic | tt | ss_hot | ss_cold | ff_cold | Bench |
|---|---|---|---|---|---|---|---|
| SNDR, 15 MS/s, bin 19 of 64, -1 dBFS | >= 45 dB at tt, >= 43 dB | 50.4 dB | 47.1 dB | 47.1 dB | 50.0 dB | 47.9 dB | adc |
| SFDR, same record (stretch) | >= 58 dB at tt | 56.1 dB | 56.2 dB | 54.4 dB | 58.7 dB | 55.1 dB | adc |
| Output common mode from the 10th cycle | <= 10 mV | 1.48 mV | 3.14 mV | 3.51 mV | 7.54 mV | 3.19 mV | adc |
| Power, analog, clock and references | <= 18 mW at tt | 6.19 mW | 6.26 mW | 5.90 mW | 6.00 mW | 6.62 mW | adc |
| SNDR at 20 MS/s (stretch) | >= 43 dB | | 48.1 dB | 48.3 dB | 48.4 dB | 47.7 dB | adc20 |
| First-stage residue error, 31 ns hold | <= 3.2 mV | 0.66 mV | 0.54 mV | 0.49 mV | 1.17 mV | 0.49 mV | residue |
| First-stage phase margin, loaded by stage 2 | >= 60 deg | 77.8 deg | 78.2 deg | 82.9 deg | 79.5 deg | 72.4 deg | ota1_loop |
| Comparator offset sigma, stage 1, 30 samples | <= 20 mV at tt | 7.89 mV | 16.5 mV | | | | comparator_offset |
| Lowest phase margin, stages 2 to 6 | >= 60 deg | 72.1 deg | | 77.6 deg | 83.0 deg | 68.2 deg | loops |
| Lowest common-mode loop margin, six OTAs | >= 45 deg | 85.4 deg | | 87.6 deg | 86.2 deg | 84.3 deg | loops |
| Model SNDR, 4096 points at 7.5 MHz, mismatch and noise, worst of 10 samples | >= 43 dB at ss_hot | | | 48.0 dB | | | model |
| Model against transistors, 64-point record, noise off | <= 1.5 dB at tt | | 0.02 dB | | | | agreement |
| Correction testbench failures, and on the routed netlist | 0 | | 0 and 0 | | | | correction_bench, correction_flow |
| Unknown outputs after reset | 0 | | 0 | | | | correction_reset |
| Setup and hold slack, routed, slow and fast views, 5 % derate | >= 0 | | 25.6 and 0.11 ns | | | | correction_flow |
| Routing and antenna violations | 0 | | 0 | | | | correction_flow |

The benches loops and switches, flash_thresholds and common_mode (project rows in the datasheet) hold no stage-1
layout, so their figures are schematic ones. The model's figures come from the real-number model with parameters
characterised on the extracted stage 1 at the same corner and mismatch sample. The first-stage layout measures
174.2 by 249.0 um (43,371 um2), passes DRC in Magic and in the kit's KLayout deck and matches its schematic in
LVS. All four planted faults were caught in the same CI run: a slipped Miller capacitor in ota3, a slipped
feedback capacitor in stage 2 (caught by the model row), a stage-2 delay line one register short in the
correction logic, and swapped phase labels in the layout.

On the 64-point record the drawn stage 1 reads 3.3 dB less than the schematic at tt. Most of it is the record's
sensitivity to the sampling instant, which the extracted input network moves 120 ps earlier; an ideal quantizer
sampling at the two instants reads 48.1 and 50.0 dB, and the long record is insensitive to it. The drawn stage 1
also has a middle-branch (D = 0) residue about 3 mV low, which steps the transfer by about 0.23 LSB at
+-Vref/4 (`doc/residue_transfer.png`, `doc/model_dnl_inl.png`). Both are written up in `doc/design_notes.rst`.

In that CI run the converter transient took 14.3 to 15.7 minutes on one thread at tt, ss_hot and ss_cold and 24.1
(15 MS/s) and 25.8 minutes (20 MS/s) at ff_cold, with eight runs side by side; that CI run took 3,199 s. With
twelve of signoff's runs side by side and the other changes above, the CI run of commit fe3871b took 2,664 s
(44.4 minutes) with every figure the same, under the 45-minute ceiling and over the 30 minutes that CI aims at
(`doc/design_notes.rst`, CI wall time with the model).

![Output spectrum at tt](doc/adc_spectrum.png)

![Model spectrum at ss_hot, 4096 points](doc/model_spectrum.png)

![Model SNDR against frequency and level](doc/model_sndr.png)

![First-stage residue transfer at tt, extracted stage 1](doc/residue_transfer.png)

![Stage-1 layout, 174.2 x 249.0 um](doc/stage1_layout.png)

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
| `make model-sweeps` | characterises every corner, then SNDR against frequency and level and a code-density test on the model, outside CI, and the plots `doc/model_sndr.png` and `doc/model_dnl_inl.png` |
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
