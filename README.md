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

The table below gives the figures of the CI run of commit a2c477b, one `signoff run signoff/pawl.toml` on
a clean clone of this repository on an otherwise idle machine. It ended in SIGNOFF OPEN, with 53 of 57
spec items met and the four reading and output-mirror rows missed, all four in the pending list, and 3 of
3 planted faults caught. The view column says what was simulated. "Extracted" means the whole detector
with the drawn limiting cascade (pawl_core) extracted with capacitance and the other blocks from their
schematics, with junction areas and estimated wire loads. "Schematic" means a block bench on schematics
alone. "Model" means the Verilog-A model's sweep held against the extracted transistor sweep, and
"routed" the sequencer's netlist from the OpenROAD flow. The span, slope and range shift count the input
noise as power, from a .noise estimate in the same deck. The typical value is that of tt_27c_1v80, and
the worst value is taken over the four corners tt_27c_1v80, ss_n40c_1v62, ff_85c_1v98 and ff_85c_1v62,
and over COUNT 0 and 15 where the row has both.

| Figure                                         | Limit             | View        | Typical     | Worst                            |
|------------------------------------------------|-------------------|-------------|-------------|----------------------------------|
| Log conformance span with noise, range 0       | ≥ 50 dB           | extracted   | 62 dB       | 56 dB (ff_85c_1v62)              |
| Log conformance span with noise, range 1       | ≥ 50 dB           | extracted   | 62 dB       | 60 dB (ff_85c_1v98)              |
| Span with noise, either range (own rows)       | ≥ 55 dB           | extracted   | 62 dB       | 56 dB (ff_85c_1v62, range 0)     |
| Span in 10 mismatch samples at tt, range 0 / 1 | ≥ 50 dB           | extracted   | —           | 60 / 60 dB                       |
| Slope, range 0                                 | 7.5 to 12.5 mV/dB | extracted   | 10.11 mV/dB | 9.81 to 10.33 mV/dB              |
| Slope, range 1                                 | 7.5 to 12.5 mV/dB | extracted   | 10.06 mV/dB | 9.82 to 10.22 mV/dB              |
| Range shift                                    | 19 to 21 dB       | extracted   | 20.29 dB    | 19.79 to 20.33 dB                |
| Whole-circuit level error after VALID          | ≤ 1 dB            | extracted   | 0.75 dB     | 0.90 dB (ss_n40c_1v62)           |
| Wake-up, output within 1 dB                    | ≤ 2 µs            | extracted   | 1.53 µs     | 1.58 µs (ss_n40c_1v62, COUNT 15) |
| Enable to VALID                                | ≤ 2 µs            | extracted   | 1.77 µs     | 1.77 µs (COUNT 15)               |
| VALID after settling, every case (own row)     | ≥ 0.15 µs         | extracted   | 0.24 µs     | 0.19 µs (ss_n40c_1v62)           |
| Power-down current, clock running              | ≤ 2 µA            | extracted   | 0.30 µA     | 0.48 µA (ff_85c_1v98)            |
| Active power at the top of range 0             | ≤ 5.2 mW          | extracted   | 3.97 mW     | typical only                     |
| Bias loop phase margin                         | ≥ 60°             | schematic   | 68.4°       | 67.7° (ss_n40c_1v62)             |
| Bias start-up to 1 %                           | ≤ 0.5 µs          | schematic   | 0.11 µs     | 0.22 µs (ss_n40c_1v62)           |
| Equivalent input noise, range 0 (own row)      | ≤ 700 µV          | extracted   | 603 µV      | 660 µV (ff_85c_1v98)             |
| Equivalent input noise, range 1 (own row)      | ≤ 100 µV          | extracted   | 59.6 µV     | 68.8 µV (ff_85c_1v62)            |
| 20 MHz against 2 MHz response (stretch)        | ≤ 1 dB            | extracted   | 3.31 dB     | 5.53 dB (ss_n40c_1v62), missed   |
| Model agreement over both sweeps               | ≤ 1 dB            | model       | 0.59 dB     | 0.77 dB (ss_n40c_1v62)           |
| Model slope difference (own row)               | ≤ 5 %             | model       | 0.40 %      | 0.91 % (ff_85c_1v98)             |
| Model intercept difference (own row)           | ≤ 1 dB            | model       | 0.11 dB     | 0.66 dB (ff_85c_1v98)            |
| Reading error against the nominal line (own)   | ≤ 1.5 dB          | extracted   | 0.58 dB     | 4.12 dB (ff_85c_1v62), pending   |
| Reading move, 1.62 to 1.98 V (own)             | ≤ 0.5 dB          | extracted   | 2.21 dB     | 2.65 dB (ss_n40c_1v62), pending  |
| Reading move, -40 to 85 °C (own)               | ≤ 0.5 dB          | extracted   | 1.48 dB     | 1.71 dB (ss_n40c_1v62), pending  |
| Output mirror move over supply (own)           | ≤ 0.5 %           | schematic   | 1.54 %      | 1.87 % (ss_n40c_1v62), pending   |
| Sequencer bench failures, unknowns after reset | 0, 0              | RTL, routed | 0, 0        | —                                |
| Sequencer route violations                     | 0                 | routed      | 0           | —                                |
| Sequencer setup slack, hold slack, 5 % derate  | ≥ 0 ns            | routed      | —           | 22.54 ns, 0.143 ns               |

`signoff run signoff/pawl_core.toml` signs off the drawn core alone at the four corners. In the same CI
run it was DRC clean in KLayout and Magic, LVS matched 392 devices and 19 ports, the extraction found
2112 fF of wiring, the cascade gain row held with 52.46 to 67.18 dB against 52 to 70 dB, and the planted
layout fault was caught. That run also ended in SIGNOFF PASS, with a core area of 40 753 µm². The pending
list `signoff/pending`, which CI prints, holds the reading rows, the output mirror's supply row, the
temperature-compensated resistor cell and the slope's mismatch budget, each with its figure and reason,
and any other failure fails CI. The 20 MHz stretch row gates
nothing, and its figure is the price of the band edge that met the noise rows. The datasheet describes the
design and gives every row at each corner, and the design notes hold the noise, band, crossing, model and
seeded-transient records.

## 2. Use

These commands run from the repository root. `make detect` builds the sequencer and runs the whole detector
with the sequencer at typical, printing the output at three input levels 20 dB apart and the error of the
middle one. `make test` runs the measurement tests and signs off every configuration in `signoff/`.
`make layout` draws the core into `build/layout/pawl_core.gds`, and `make layout-figure` renders its PNG.
`make model` compiles the Verilog-A model with OpenVAF, and `make flow` places and routes the sequencer
with the stock OpenROAD flow. `make datasheet-figures` draws the datasheet's plots from the run folders of
the last `signoff run signoff/pawl.toml`.

```
make detect
make test
```

Three targets stay outside CI because of their CPU time. `make noise-transient` runs one seeded noisy sweep
of each range at tt and compares it with the .noise estimate. `make crossings` runs each block bench and the
conformance bench at five crossing corners and prints a table of every row. `make model-records` runs the
model at 0.5 dB steps and from 1 to 30 MHz at the four sign-off corners and at tt over -40 °C to 85 °C at
1.62 V and 1.98 V, and prints a table.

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
with `make all` (the sequencer, its synthesis, the core's GDS, the compiled model and the routed
sequencer), runs `make test`, prints `signoff/pending`, and ends with its CPU time and its run time. The CI
run of commit a2c477b on a clean clone took 2085 s and 12554 s of CPU time. Its spec check of
`signoff/pawl.toml` took 1368 s and the fault check 522 s. The wakeup bench alone runs 56 cases, 14 at each
corner. That run is over the budget of 30 minutes and 200 CPU-minutes on 8 cores, against 1428 s and
8583 s for the CI run of commit c964cbf with the same benches less the reading bench and the output
mirror's supply pair, and the CI time has to come down.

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
| `scripts/`  | the gm/ID table generator, the noise contribution, crossing and model record tables, and the datasheet and layout figure scripts |
| `tests/`    | tests of the measurement scripts, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/`      | datasheet, design notes and design review                                |
