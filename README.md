# PAWL linear-in-dB IF power detector

PAWL is an analog macro for SKY130 that reports the power of a transmit-observation IF signal as a voltage
that rises 10 mV for each dB of input. It covers at least 50 dB within ±1 dB on each of two ranges 20 dB
apart, runs from 1.62 V to 1.98 V over -40 °C to 85 °C, and is valid within 2 µs of enable, so a
duty-cycled radio can power it only during its transmit bursts.

The detector uses Kimura's successive detection. A two-range PGA drives four identical resistor-loaded
limiting amplifiers, and five full-wave rectifiers, each built of two unbalanced source-coupled pairs, sit at
every amplifier input and at the last output. Their currents are summed, mirrored and filtered in an RC
load. Each stage is AC coupled by MIM capacitors and res_high_po resistors. A wake-up sequencer in
SystemVerilog holds the coupling nodes while the bias settles, releases them, and then asserts VALID.

```
        VREF                                       vb_pga, vb_la          HOLD
         |                                               |                  |
 [pawl_bias: V-to-I loop, constant-gm cell]        [pawl_cmref]     [pawl_couple_in, pawl_couple x 5]
         |
 INP/INN --[Cin]--[PGA]--[C0]--+--[LA1]--[C1]--+--[LA2]--[C2]--+--[LA3]--[C3]--+--[LA4]--[C4]--+
 200 ohm          RANGE_Q      |               |               |               |               |
                             [R0]            [R1]            [R2]            [R3]            [R4]
                               +---------------+------ ISUM ---+---------------+---------------+
                                                        |
                                             [pawl_out: lvt mirror, ROUT || COUT] -- VOUT -- 1 pF
 EN, CLK, COUNT[3:0], RANGE --[pawl_seq]-- HOLD, RANGE_Q, VALID
```

## 1. Results

The table below gives the figures of the sign-off run of commit dc5a246, which was `make all` followed by
`signoff run signoff/pawl.toml` and `signoff run signoff/pawl_core.toml` on a clean clone of this
repository with an empty HOME on an otherwise idle machine. It ended in SIGNOFF OPEN, with 56 of 61 spec
items met and five missed, all five in the pending list, and 4 of 4 planted faults caught. The misses are
the reading error, the reading's supply and temperature moves, the range shift centre and the output
mirror's supply move. The view column says what was simulated. "Extracted" means the whole detector with
the drawn limiting cascade (pawl_core) extracted with capacitance and its parallel fingers merged (design
notes 2.13), and the other blocks from their schematics, with junction areas and estimated wire loads.
"Schematic" means a block bench on schematics alone. "Model" means the Verilog-A model's sweep held against
the extracted transistor sweep, and "routed" the sequencer's netlist from the OpenROAD flow. The span,
slope and range shift count the input noise as power, from a .noise estimate in the same deck. The typical
value is that of tt_27c_1v80, and the worst value is taken over the four corners tt_27c_1v80,
ss_n40c_1v62, ff_85c_1v98 and ff_85c_1v62, and over COUNT 0 and 15 and both ranges where the row has them.

| Figure                                             | Limit             | View        | Typical            | Worst                            |
|----------------------------------------------------|-------------------|-------------|--------------------|----------------------------------|
| Log conformance span with noise, range 0           | ≥ 50 dB           | extracted   | 62 dB              | 56 dB (ff_85c_1v62)              |
| Log conformance span with noise, range 1           | ≥ 50 dB           | extracted   | 64 dB              | 62 dB (ss_n40c_1v62 and both ff) |
| Span with noise, either range (own rows)           | ≥ 55 dB           | extracted   | 62 dB              | 56 dB (ff_85c_1v62, range 0)     |
| Span in 10 mismatch samples at tt, range 0 / 1     | ≥ 50 dB           | extracted   | —                  | 62 / 60 dB                       |
| Slope spread in 10 mismatch samples, range 0 / 1   | ≤ 2 % sigma/mean  | extracted   | —                  | 1.32 / 1.32 %                    |
| Slope, range 0                                     | 7.5 to 12.5 mV/dB | extracted   | 10.07 mV/dB        | 9.62 to 10.52 mV/dB              |
| Slope, range 1                                     | 7.5 to 12.5 mV/dB | extracted   | 9.99 mV/dB         | 9.61 to 10.40 mV/dB              |
| Range shift                                        | 19 to 21 dB       | extracted   | 20.40 dB           | 19.77 to 20.42 dB                |
| Range shift centre at tt (own)                     | 19.8 to 20.2 dB   | extracted   | 20.40 dB           | tt only, pending                 |
| Range shift band (own)                             | 19.5 to 20.5 dB   | extracted   | 20.40 dB           | 19.77 to 20.42 dB                |
| Whole-circuit level error after VALID              | ≤ 1 dB            | extracted   | 0.75 dB            | 0.92 dB (ss_n40c_1v62)           |
| Wake-up, output within 1 dB                        | ≤ 2 µs            | extracted   | 1.53 µs            | 1.57 µs (ss_n40c_1v62, COUNT 15) |
| Enable to VALID                                    | ≤ 2 µs            | extracted   | 1.77 µs            | 1.77 µs (COUNT 15)               |
| VALID after settling, every case (own row)         | ≥ 0.15 µs         | extracted   | 0.24 µs            | 0.20 µs (ss_n40c_1v62)           |
| Power-down current, clock running                  | ≤ 2 µA            | extracted   | 0.31 µA            | 0.44 µA (ff_85c_1v98)            |
| Active power at the top of range 0                 | ≤ 5.2 mW          | extracted   | 3.94 mW            | typical only                     |
| Bias loop phase margin                             | ≥ 60°             | schematic   | 65.0°              | 62.9° (ss_n40c_1v62)             |
| Bias start-up to 1 %                               | ≤ 0.5 µs          | schematic   | 0.16 µs            | 0.24 µs (ss_n40c_1v62)           |
| Equivalent input noise, range 0 (own row)          | ≤ 700 µV          | extracted   | 592 µV             | 648 µV (ff_85c_1v98)             |
| Equivalent input noise, range 1 (own row)          | ≤ 100 µV          | extracted   | 59.2 µV            | 68.2 µV (ff_85c_1v62)            |
| 20 MHz against 2 MHz response (stretch)            | ≤ 1 dB            | extracted   | 3.14 dB            | 5.31 dB (ss_n40c_1v62), missed   |
| Model agreement over both sweeps                   | ≤ 1 dB            | model       | 0.56 dB            | 0.80 dB (ss_n40c_1v62)           |
| Model slope difference (own row)                   | ≤ 5 %             | model       | 0.34 %             | 0.56 % (ff_85c_1v62)             |
| Model intercept difference (own row)               | ≤ 1 dB            | model       | 0.18 dB            | 0.37 dB (ff_85c_1v98)            |
| Model slope from the model card, range 0 / 1 (own) | 7.5 to 12.5 mV/dB | model       | 10.03 / 9.99 mV/dB | 9.56 to 10.51 mV/dB              |
| Reading error against the nominal line (own)       | ≤ 1.5 dB          | extracted   | 0.56 dB            | 3.72 dB (ff_85c_1v62), pending   |
| Reading move, 1.62 to 1.98 V (own)                 | ≤ 0.5 dB          | extracted   | 2.20 dB            | 2.65 dB (ss_n40c_1v62), pending  |
| Reading move, -40 to 85 °C (own)                   | ≤ 0.5 dB          | extracted   | 0.88 dB            | 1.24 dB (ss_n40c_1v62), pending  |
| Output mirror move over supply (own)               | ≤ 0.5 %           | schematic   | 1.54 %             | 1.85 % (ss_n40c_1v62), pending   |
| Sequencer bench failures, unknowns after reset     | 0, 0              | RTL, routed | 0, 0               | —                                |
| Sequencer route violations                         | 0                 | routed      | 0                  | —                                |
| Sequencer setup slack, hold slack, 5 % derate      | ≥ 0 ns            | routed      | —                  | 22.54 ns, 0.143 ns               |

`signoff run signoff/pawl_core.toml` signs off the drawn core alone at the four corners, on Magic's own
extraction. In the same sign-off run it was DRC clean in KLayout and Magic, LVS matched, the extraction
found 2112 fF of wiring, the cascade gain row held with 52.46 to 67.18 dB against 52 to 70 dB, and the
planted layout fault was caught. That run ended in SIGNOFF PASS, with a core area of 40 753 µm². The
pending list `signoff/pending`, which CI prints, holds the reading error, the reading's supply and
temperature moves, the output mirror's supply row, the range shift centre and the temperature-compensated
resistor cell, each with its figure and reason, and any other failure fails CI. The 20 MHz stretch row
gates nothing, and its figure is the price of the band edge that met the noise rows.

Against the CI run of commit 779fcbd, the resized bias cell and I_REF mirrors cut the sigma of the slope
in mismatch from 5.0 % to 1.32 % and that of the range shift from 0.32 to 0.17 dB (design notes 1.39).
ROUT drawn at the width of RBIAS holds the ratio ROUT/RBIAS at every corner, so the LA gain's process
spread is no longer offset at ss, and the slope over the corners now spans 9.62 to 10.52 mV/dB against
9.88 to 10.34 mV/dB. The reading error at ff_85c_1v62 reads 3.72 dB against 4.29 dB, and the temperature
move at tt 0.88 dB against 1.56 dB (design notes 1.39 and 1.42). The wider range switch and the 25.4 µm
range 0 centre arm hold the range shift in its band at every corner, but at tt it reads 20.40 dB, outside
the 0.2 dB of the centre row (design notes 1.40). The datasheet describes the design, and the design notes
hold the noise, band, crossing, model, time-step, netlist and reading budget records.

## 2. Use

These commands run from the repository root. `make detect` builds the sequencer and runs the whole detector
with the sequencer at typical, printing the output at three input levels 20 dB apart and the error of the
middle one. `make test` runs the measurement tests and signs off every configuration in `signoff/`.
`make layout` draws the core into `build/layout/pawl_core.gds`, `make extract` writes its extraction with the parallel
fingers merged, and `make layout-figure` renders its PNG.
`make model` compiles the Verilog-A model with OpenVAF, and `make flow` places and routes the sequencer
with the stock OpenROAD flow. `make datasheet-figures` draws the datasheet's plots from the run folders of
the last `signoff run signoff/pawl.toml`.

```
make detect
make test
```

Four targets stay outside CI, the first three because of their CPU time. `make noise-transient` runs one
seeded noisy sweep of each range at tt and compares it with the .noise estimate. `make crossings` runs each
block bench and the conformance bench at five crossing corners and prints a table of every row. `make model-records` runs the
model at 0.5 dB steps and from 1 to 30 MHz at the four sign-off corners and at tt over -40 °C to 85 °C at
1.62 V and 1.98 V, and prints a table. `make reading-budget` runs the block benches at tt, sf, fs and the
two ff corners and at both supply ends and temperature ends of tt, and prints the reading budget of design
notes 2.15.

## 3. Tools

The project needs these tools on the path, as installed on the design machine.

| Tool          | Use                                                                          |
|---------------|------------------------------------------------------------------------------|
| signoff       | sign-off of every row of the specification; only SIGNOFF PASS is signed off  |
| ngspice 45    | all circuit simulation, with d_cosim and Icarus for the sequencer            |
| Icarus 13     | sequencer bench and co-simulation                                            |
| Yosys         | synthesis of the sequencer to sky130_fd_sc_hd for the power-down bench       |
| OpenROAD      | the stock ORFS flow under `$FLOW_HOME`, placing and routing the sequencer    |
| OpenVAF       | compilation of the Verilog-A model to OSDI for ngspice                       |
| Magic         | drawing of the core with the kit's device generators                         |
| KLayout       | the layout figure, through the Python module of `$PYTHON_EXE`                |
| SKY130A       | device models and standard cells under `$PDK_ROOT`                           |
| Python 3      | measurement scripts, with numpy, scipy, pytest and matplotlib from `requirements.txt` |

The signoff command judges every locked row and prints a last line. Only a last line of SIGNOFF PASS means
the design is signed off. SIGNOFF OPEN means that every failure is listed in `signoff/pending`.

## 4. Continuous integration

`.ci/run` installs what it uses, runs `make detect` on the clean checkout, builds everything from source
with `make all` (the sequencer, its synthesis, the core's GDS and its merged extraction, the compiled model
and the routed sequencer), runs `make test`, prints `signoff/pending`, and ends with its CPU time and its
run time. The budget is 5 400 s of CPU for the whole of `.ci/run` on the reference machine of the plan's
section on CI time, where the speed probe takes 17.0 s. A CPU time measured on another machine is turned
into a reference-machine figure with the factor that the probe prints there, on the otherwise idle
machine.

The CI run of commit 4294d66, on a clean clone with an empty HOME on an otherwise idle 8-core machine,
took 840 s and 4677 s of CPU time. The speed probe took 22.4 s just before that run and 30.3 s and 21.2 s
just after it, factors of 0.76, 0.56 and 0.80, so the machine's speed varied. At 0.76 the run costs about
3 550 s of CPU on the reference machine, and at the least favourable of the three, 0.80, about 3 740 s,
within the budget either way. Its spec check of `signoff/pawl.toml` took 502 s and the fault check 153 s.
Its benches summed to 3 400 reference-machine seconds at the factor of 0.78 in `scripts/bench_cost.py`,
with the conformance runs at 61 s a run and the model bench at 124 s a run as the longest.

The CI run of commit 779fcbd took 633 s and 3455 s of CPU time, about 3 280 s on the reference machine at
its probe factor of 0.95, and the CI run of commit 26cbf19 took 14 129 s. The cost of each bench in those
two runs is given in the following table, in reference-machine seconds, as the record of that reduction. The figures before are those of the plan's section on CI time for commit
26cbf19. The figures after are the summed run times of the run folders of the CI run of commit 779fcbd,
written by `scripts/bench_cost.py` with the factor of 0.95.

| Bench                 | Runs before | Seconds before | Runs after | Seconds after | Levers                                              |
|-----------------------|-------------|----------------|------------|---------------|-----------------------------------------------------|
| wakeup                | 56          | 4420           | 48         | 413           | locked rows on the own grid, 5 ns and 2.6 µs, merged core |
| conformance           | 14          | 3657           | 14         | 828           | 0.6 µs a level, merged core                         |
| planted faults        | 32          | 1450           | 9          | 311           | rout_half aimed at the model_card bench             |
| model                 | 4           | 1264           | 4          | 401           | one simulation at a time, merged core               |
| model_card            | —           | —              | 4          | 221           | new, block benches and the model sweep alone        |
| response (stretch)    | 4           | 804            | 4          | 118           | 9 levels, 2 MHz at 5 ns                             |
| powerdown             | 4           | 623            | 4          | 107           | 2 ns and 1.5 µs                                     |
| reading               | 4           | 380            | 4          | 128           | merged core                                         |
| function              | 4           | 351            | 4          | 48            | 5 ns, 0.7 µs a level, merged core                   |
| range_change          | 4           | 332            | 4          | 55            | 5 ns and 4.5 µs, merged core                        |
| pga                   | 12          | 275            | 12         | 260           | none                                                |
| the rest              | 35          | about 260      | 31         | 147           | power at 5 ns and 2.5 µs, merged core               |
| whole of `.ci/run`    |             | 14 129         |            | about 3 280   |                                                     |

The time steps and lengths come from the comparisons of design notes 2.12, and the merged core from the
comparison of design notes 2.13. Nothing misses the budget, and no row, corner, sample count or fault was
moved out of CI.

## 5. Layout of the repository

| Folder      | Contents                                                                  |
|-------------|---------------------------------------------------------------------------|
| `spice/`    | one hand-written subcircuit a block, and the hierarchies pawl_core and pawl_analog |
| `rtl/`      | the sequencer, its co-simulation wrapper, its bench and the netlist converter |
| `flow/`     | the sequencer's flow script, its ORFS configuration, constraints and timing script |
| `model/`    | the Verilog-A model, its sweep deck and the model bench                  |
| `benches/`  | ngspice decks, one a row group                                           |
| `measure/`  | measurement scripts run after the decks                                  |
| `signoff/`  | the sign-off configurations, the locked limits and the pending list      |
| `layout/`   | the script that draws the core                                          |
| `scripts/`  | the gm/ID table generator, the finger merge of the extracted core, the noise contribution, crossing, model record, bench cost and netlist comparison tables, and the datasheet and layout figure scripts |
| `tests/`    | tests of the measurement scripts, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/`      | datasheet, design notes and design review                                |
