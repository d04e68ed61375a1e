# ITARO-FLIP

ITARO-FLIP is an 8-bit, 15 MS/s pipelined ADC hard IP on SKY130 at 1.8 V, for the receive path of a single-pair
industrial Ethernet PHY. Its front end is a flip-around first stage with no sample-and-hold amplifier: both
capacitors of each side sample the input, and two comparators sample the same input through matched networks.
Five scaled 1.5-bit stages and a 2-bit flash follow, and a small block of logic aligns and adds the stage bits.
Every amplifier is a two-stage Miller-compensated fully differential OTA with switched-capacitor common-mode
feedback, every comparator a StrongARM latch, and every switch a transmission gate.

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

All figures below come from the schematic, since no block is drawn yet. They were run one bench and one corner
at a time with `signoff sim signoff/itaro_flip.toml BENCH --corner C`, and then all together by `.ci/run` on a
clean clone with the same circuits and benches. That run's `signoff run` gave the same figures, ended SIGNOFF OPEN
with every miss in `signoff/pending`, and took 2,670 s on 8 cores. Corners: tt 1.80 V 27 C; ss_hot 1.71 V 105 C;
ss_cold 1.71 V -40 C; ff_cold 1.89 V -40 C.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | Bench |
|---|---|---|---|---|---|---|
| SNDR, 15 MS/s, bin 19 of 64, -1 dBFS | >= 45 dB at tt, >= 43 dB | 48.4 dB | 50.8 dB | 48.0 dB | 47.6 dB | adc |
| SFDR, same record (stretch) | >= 58 dB at tt | 58.1 dB | 58.3 dB | 55.4 dB | 53.4 dB | adc |
| Output common mode from the 10th cycle | <= 10 mV | 5.1 mV | 5.9 mV | 7.0 mV | 6.0 mV | adc |
| Power, analog, clock and references | <= 18 mW at tt | 5.13 mW | 4.83 mW | 4.82 mW | 5.43 mW | adc |
| SNDR at 20 MS/s (stretch) | >= 43 dB | 47.6 dB | 48.5 dB | 48.7 dB | 48.4 dB | adc20 |
| First-stage residue error, 31 ns hold | <= 3.2 mV | 2.14 mV | 0.58 mV | 2.23 mV | 3.17 mV | residue |
| First-stage phase margin, loaded by stage 2 | >= 60 deg | 78.2 deg | 80.2 deg | 70.7 deg | 72.0 deg | ota1_loop |
| Lowest phase margin, stages 2 to 6 | >= 60 deg | 67.4 deg | 72.4 deg | 78.4 deg | 64.0 deg | loops |
| Lowest common-mode loop margin, six OTAs | >= 45 deg | 92.6 deg | 94.1 deg | 94.2 deg | 92.2 deg | loops |
| Comparator offset sigma, 30 samples | <= 20 mV at tt | 8.36 mV | | | | comparator_offset |
| Stage-1 switch Ron, worst over 0.45 to 1.35 V | <= 1 kohm | 56 ohm | 67 ohm | 860 ohm | 42 ohm | switches |
| Stage-1 tracking delay spread, 0.5 to 1.3 V | <= 50 ps | 34 ps | 42 ps | 557 ps | 24 ps | switches |

The transient of the whole converter (about 1,480 MOSFETs, 82 clock cycles) took 21 to 23 minutes on one thread
at tt, ss_hot and ss_cold and 38 minutes at ff_cold, with six such runs side by side on an 8-core machine. The
figures at 20 MS/s come from that CI run.
Rows of the specification not met or not built yet are listed, with their reasons, in `signoff/pending`; CI
prints that list after every run. The real-number model, the drawn first stage and the checks of the correction
logic are among them.

![Output spectrum at tt](doc/adc_spectrum.png)

![Stage-1 residue and clock phases at tt](doc/adc_residue.png)

## Use

Two commands do all the set-up on a fresh machine (they install the Python packages and build the correction
logic's simulation model from source):

| Command | What it does |
|---|---|
| `make adc` | runs the whole converter at tt and prints SNDR, SFDR, power and the common-mode error |
| `make test` | everything CI runs: pytest, then `signoff run` on each configuration in `signoff/`, then the pending list |

The project needs these tools on the machine: ngspice 45 with XSPICE and Icarus support (d_cosim), Icarus Verilog,
Python 3 with pip, GNU make, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off command that runs the
benches at every corner and holds each figure to the specification. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off; `SIGNOFF OPEN` means that every miss stands in `signoff/pending` with its reason.

## Files

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a file; leaves are signoff cells, stage1, stage2, stage3, flash and itaro_flip are parents |
| `benches/` | ngspice decks, one figure set each |
| `rtl/`, `tb/` | correction logic, and its d_cosim wrapper |
| `tools/` | spectrum and waveform measurement (Python), tested in `tests/` |
| `signoff/` | configuration, the copy of the specification's limits, and the pending list |
| `doc/` | error budget, design review, design notes, and the two plots above |

The plots are drawn by `tools/plot_adc.py` from the run folder of the `adc` bench (it needs the packages of
`requirements-plot.txt`), for example
`python3 tools/plot_adc.py build/signoff/itaro_flip.sim.adc/spec/adc/tt --out doc --title "adc bench, tt, schematic (signoff sim)"`.
