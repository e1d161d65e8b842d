# BLURO

BLURO is a production-trimmed 2.56 MHz system clock for low-voltage microcontrollers, built as a hard macro on IHP SG13G2 for a 1.08 to 1.32 V core rail. A three-stage ring of symmetric differential delay cells sets the period. Each cell is an NMOS pair with matched rppd load resistors, a cascoded NMOS tail and a cap_cmim on its tail node, so its delay follows the load RC and its swing follows tail current times load resistance. Each output is loaded by a fixed MIM capacitor, a PMOS gate capacitor and a 6-bit binary array of MIM capacitors switched to ground by NMOS, which trims the frequency. A weak-inversion beta multiplier biases the tails and their cascodes, with the drains of its pair held off the rail, so the frequency moves by about 3% per volt of supply. A mirror-loaded pair with a current-starved inverter turns the ring's differential output into the CMOS clock. In standby the bias keeps running while the ring and buffer stop, and the clock returns within a microsecond. In power-down a PMOS header also cuts the ring's load rail, so the macro draws tens of nanoamperes. A latch in the buffer takes every stop only while clk is low and releases the clock only once the ring runs, so the logic sees whole clock phases.

## 1 Block diagram

The macro's blocks and signals are shown below.

```
            on, wake                   t0..t5 (trim code)
            |                               |
      +-----v------+  nbias, ncas, +--------v-----------------------------+
vdd ->| bluro_bias |  seed         | bluro_core                           |
      | beta mult. |-------------->|  three delay cells in a ring         |
      | start-up   |               |  six output loads: fixed MIM, PMOS   |
      | wake pulse |               |  gate capacitor, 6-bit MIM trim      |
      +------------+               |  load-rail header (pd)               |
         | nbias  ^                +-------------------+------------------+
         | kick   | ready                   outp, outn |
         |        |                +-------------------v------------------+
         +--------+--------------->| bluro_buffer                         |--> clk
                en, stby --------->| pair, starved inverter, stop latch,  |
                                   | mode gates (on, wake, pd)            |
                                   +--------------------------------------+
```

## 2 Ports

The macro `bluro` (cir/bluro.spice) has the pins listed below. Logic levels are those of the core rail.

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | Core rail, 1.08 to 1.32 V |
| en | input | High runs the macro. Low powers it down after the high phase in progress: the bias stops, the ring's load rail is cut and clk stays low |
| stby | input | With en high, high puts the macro in standby after the high phase in progress: the bias runs, the ring and buffer stop and clk stays low |
| t0 to t5 | input | Trim code, t5 the most significant bit. A higher code adds capacitance and lowers the frequency |
| clk | output | CMOS clock, for one sg13g2_buf_4 input and 100 fF of wire |

## 3 Results

The figures below come from the clean-clone CI run of commit 667d8fc on 2026-12-24 (`bash .ci/run` with an empty HOME, which runs `make test`). `signoff run signoff/bluro.toml` ended SIGNOFF OPEN, because the power-down current misses the project's own row at fast and stands in signoff/pending. The configurations of the drawn bias, buffer and core each ended SIGNOFF PASS. The eight planted faults were caught and the 283 own tests passed. The clean-clone CI run of commit 12ebca4, which adds one own test, gave the same table digit for digit, caught the same faults and passed its 284 own tests. In `signoff run signoff/bluro.toml` the bias, core and buffer are extracted from their layouts (capacitance only), and the wiring between them is an estimate, 10 fF on each buffer input. signoff labels such a run "on the schematic" because the benches' kit cells are schematics. Each figure is the worst over the corners and mismatch samples, or the range for a row with two limits. doc/results.md holds signoff's whole table of that run. Against the clean-clone CI run of commit 34b315b, before the core's substrate ties beside the cascodes (Design failures, 10.7), no frequency, step, time, current or duty cycle moved by more than 0.13% of its value, the trimmed codes and the flow's figures are unchanged, and the rows near zero and the figures that the trim and fit benches fit moved by up to 2.5% of their own size. Against the clean-clone CI run of commit ecd9728, before the bias and buffer were drawn, code 4 at typical fell from 3.001 to 2.994 MHz and the duty cycle rose by about 0.8 points (Design failures, 10.6).

| Row | Limit | Figure | Where |
|---|---|---|---|
| osc_typ_code4 | at least 2.56 MHz | 2.994 MHz | typical |
| osc_typ_code59 | at most 2.56 MHz | 2.106 MHz | typical |
| osc_swing | at least 90% | 101.3% | fast |
| step_0_1 | 0.3 to 1.0% | 0.715 to 0.865% | slow |
| step_31_32 | 0.3 to 1.0% | 0.704 to 0.774% | slow |
| step_62_63 | 0.3 to 1.0% | 0.494 to 0.541% | slow |
| search_error (the FSM's search on the fitted model) | within 0.6% | +0.077 to +0.281% | typical |
| trimmed_error (transistors at the searched code) | within 1% | +0.067 to +0.234% | slow |
| vt_error | within 5% | -0.32 to +0.87% | fast |
| model_agreement (every run the fit did not use) | within 0.4% | -0.117 to +0.067% | fast |
| range_code4, 40 samples | at least 2.56 MHz | 2.599 MHz | slow, sample 30 |
| range_code59, 40 samples | at most 2.56 MHz | 2.494 MHz | fast, sample 38 |
| cold_oscillates, 40 samples | every sample | every sample | slow, 1.08 V, -20 C |
| startup_supply | at most 10 us | 2.83 us | slow |
| startup_enable | at most 10 us | 2.18 us | slow |
| bias_start | at most 10 us | 2.25 us | slow |
| duty | 45 to 55% | 50.5 to 51.6% | fast |
| supply_current | at most 40 uA | 29.1 uA | typical |
| fsm_failures, 28 cases in Icarus | none | 0 | |
| fsm_reset_unknowns | none | 0 | |
| flow_violations | none | 0 | |
| flow_setup_slack, slow and fast libraries, 5% derate | at least 0 ns | 19.6 ns | |
| flow_hold_slack | at least 0 ns | 0.117 ns | |
| drift (stretch) | within 2% | -0.49 to +0.81% | fast |
| jitter (stretch, estimate from .noise) | at most 150 ps | 130 ps | slow |

The design's own rows, in the same run, are below.

| Row | Limit | Figure | Where |
|---|---|---|---|
| stage_gain | at least 2.5 | 3.96 | fast |
| buffer_low and buffer_high, buffer DC output | 10% and 90% of vdd | 0.007 to 99.7% | fast |
| buffer_pair_vds | at least 0.1 V | 0.294 V | slow |
| trim_leakage, G R_L of one trim array | at most 0.2% | 0.165% | fast |
| bias_headroom | at least 0.1 V | 0.318 V | slow |
| duty_mismatch, 40 samples of the cold mismatch runs | 45 to 55% | 48.5 to 53.1% | slow, 1.08 V, -20 C |
| supply_coefficient_code0, kv fitted by the trim bench at 27 C | within 0.06 per volt | 0.0218 to 0.0332 per volt | fast |
| supply_coefficient_code62 | within 0.06 per volt | 0.0130 to 0.0272 per volt | fast |
| saturation_margin, ring tail and cascode V_DS - V_DSsat, code 63 | at least 50 mV at 1.08 V | 67.5 mV | fast, 1.08 V |
| model_step_31_32, from the trim bench's code terms | 0.3 to 1.0% | 0.636 to 0.816% | slow |
| delivered_model_agreement, the recorded parameter sets in tests/cases against every run of the trim bench | within 0.4% | -0.118 to +0.068% | fast |
| fit_step_31_32, from the fit bench's code terms, the bit-5 fault's target | 0.3 to 1.0% at typical | 0.772% | typical |
| enlow_clk | at most 10% of vdd | 0.0001% | fast |
| enlow_current | at most 100 nA | 161 nA, missed and pending | fast |
| standby_current, last 1 us of a 3 us standby | at most 8 uA | 4.59 uA | fast |
| standby_current_typ | at most 4 uA at typical | 3.05 uA | typical |
| wake_standby, full swing after stby falls, codes 0 and 63 | at most 1 us | 0.62 us | slow |
| whole_phase, shortest clk phase over stops and wakes | at least 40% of the period | 47.5% | fast |
| whole_phase_typ, the same at typical, the latch fault's target | at least 40% of the period | 48.6% | typical |

Both stretch rows, drift and jitter, are met. signoff/pending lists what is not met or not built yet. The power-down current at fast is 161 nA against the project's row of 100 nA, since the stop latch's and wake logic's gates leak through their gates and gate-drain overlaps. Three attempts are recorded in runs/enlow_current and in Design failures, 9.5, the best of them 39.4 nA with thick-oxide gates, whose operating points ngspice could not find. The assembled macro's two rows have their locked limits copied, but its configuration does not exist yet. The planted faults and the rows that caught them were the bias start-up injector on the wrong node, in the schematic and the bias layout script (bias_start, 20.3 us at slow, and bias_block_start of the drawn bias's configuration, 20.3 us), the stop latch's clear on the wrong phase of the ring, in the schematic and the buffer layout script (whole_phase_typ, 2.1%), the FSM keeping the farther code (fsm_failures), one load segment shorted in the core layout script (LVS), the substrate ties beside the cascodes left out of the core layout script (the own latch-up check, three LU.b markers), and the bit-5 capacitor plate on vss in the schematic and the core layout script (fit_step_31_32, the model's step from code 31 to 32, -19.4%, and core_step_31_32 of the drawn core's configuration, -18.5 to -20.4%).

Each drawn block is signed off by its own configuration in the same run, with zero DRC errors, an LVS match and one row on the extracted block. The kit's main DRC deck holds the latch-up rule LU.b to whole active shapes, so the own tests also run tests/latchup.py on each block, which in both CI runs above found every part of each block's active within 20 um of a tie (LU.a and LU.b). The table below lists the blocks. The pictures are drawn by `make layout-picture`.

| Block | Size | Row | Figure |
|---|---|---|---|
| bluro_core, ring, loads, trim arrays and rail header | 202.2 by 224.1 um, 45313 um2 | core_step_31_32, with the schematic bias and buffer | 0.710 to 0.776% |
| bluro_bias, beta multiplier, start-up, seed and wake pulse | 274.4 by 89.1 um, 24454 um2 | bias_block_start, after a 1 us ramp and after en | 0.92 to 2.25 us |
| bluro_buffer, comparator, clock gates, stop latch and mode control | 66.4 by 70.8 um, 4702 um2 | buffer_duty, codes 0 and 63, with the schematic bias and core | 50.5 to 51.5% |

![Drawn core](doc/bluro_core.png)

![Drawn bias](doc/bluro_bias.png)

![Drawn buffer](doc/bluro_buffer.png)

Three records come from make targets outside CI, each named with its own run. `make crossings` ran the block benches, the saturation margin among them, at the crossings of process, supply, temperature, passives and rppd width on commit 351e9d7, before the header and the stop latch (runs/crossings.txt), and every row was met there. The closest were step_31_32 at 0.864% with ff transistors and slow passives, the saturation margin at 65.4 mV with ss transistors and fast passives at 1.08 V, and code 4 at 2.603 MHz at slow with the rppd 24 nm narrower. runs/linearity.txt gives the model's frequency and step at all 64 codes from the parameter sets recorded in tests/cases, which the trim bench fitted in its run on commit ac10793, and its largest step is 0.864% from code 0 to 1 at slow. The FSM bench searches on the same sets. The start-up times at reltol 1e-3 and 1e-5 agree within 0.14% with the three blocks extracted (runs/startup_reltol.txt, made by `make startup-reltol` on the working tree of commit 664ed16, whose circuits and start-up deck are those of d77a641).

### 3.1 Simulation time

The last CI run, of commit 12ebca4, took 35.7 minutes on 8 cores and 179.3 CPU minutes (user 177.9 and system 1.4 of `time bash .ci/run`), with nothing else running on the machine. That is 0.4% under the budget of 180 CPU minutes, not the 20% aimed at, and 5.7 minutes over the 30 aimed at. The run of commit 667d8fc above took 37.5 minutes and 184.4 CPU minutes (user 182.9 and system 1.5), 2.4% over the budget, so on this machine the CI lies at its budget. Both ran the same 502 transients, 4792 us in all, as the clean-clone CI runs of commits 34b315b and d924b86, which took 153.0 and 140.8 CPU minutes on an earlier machine, and each large part below (mc_range, mc_cold, trim, phases and startup) took 11 to 24% longer in them than in the run of 34b315b. On this machine the osc bench at typical took 31.6 to 35.2 s of user time in three runs each of commits d924b86 and 667d8fc side by side (`signoff sim signoff/bluro.toml osc --corner tt`), so the substrate ties and the latch-up check do not account for the rise. The table below shows where the time went in the three runs. It is made by `make cpu-table` on each run's tree, which reads the start and end of every one-thread ngspice run and every other command from its log, and shares the run's measured CPU minutes over the parts in that proportion.

| Part | Transients | Simulated (us) | CPU minutes, 12ebca4 | CPU minutes, 667d8fc | CPU minutes, 34b315b |
|---|---:|---:|---:|---:|---:|
| mc_range | 160 | 852 | 36.3 | 37.6 | 31.2 |
| mc_cold | 80 | 772 | 37.4 | 37.3 | 31.2 |
| trim | 123 | 644 | 28.9 | 29.4 | 24.9 |
| phases | 12 | 388 | 23.6 | 26.0 | 21.2 |
| startup | 12 | 396 | 14.7 | 14.2 | 11.9 |
| steps | 18 | 96 | 4.1 | 3.7 | 3.4 |
| enlow | 6 | 120 | 4.5 | 4.5 | 4.1 |
| osc, current, duty | 14 | 74 | 3.4 | 3.2 | 2.7 |
| fit | 8 | 38 | 1.8 | 1.8 | 1.7 |
| bias, gain, leak, buffer_dc, jitter, margin | 15 | 353 | 3.4 | 3.3 | 2.7 |
| fsm, flow | 0 | 0 | 2.9 | 3.0 | 2.7 |
| core configuration (core bench, DRC, LVS) | 6 | 39 | 1.6 | 2.1 | 1.3 |
| bias configuration (bias bench, DRC, LVS) | 6 | 249 | 0.9 | 0.8 | 0.7 |
| buffer configuration (duty bench, DRC, LVS) | 6 | 32 | 1.3 | 1.7 | 1.0 |
| fault latch_clear_phase | 4 | 129 | 8.2 | 8.9 | 7.0 |
| fault trim_bit5_plate (core step and fit) | 20 | 113 | 4.6 | 4.8 | 3.9 |
| faults bias_no_startup, fsm_farther, layout_load_short | 12 | 498 | 1.5 | 1.8 | 1.5 |
| fault core_cascode_tie and its latch-up check on the clean copy | 0 | 0 | 0.1 | 0.2 | |
| Total | 502 | 4792 | 179.3 | 184.4 | 153.0 |

Every row and sample is kept. A frequency run lasts thirteen periods of its code, estimated from the code and the corner. The cold mismatch runs end thirteen periods after 3.6 us and also give duty_mismatch. The bit-5 fault is caught by the fit bench's model step at typical and by the drawn core's two-run step bench. The solver runs at reltol 1e-3 and trtol 14 with a 3 ns maximum step, except the cold mismatch runs, which take trtol 4 (Design failures, 9.6), and the trim bench runs its points one at a time.

## 4 Use

Two commands run everything on a machine with the tools below.

| Command | What it does |
|---|---|
| `make run` | Draws the bias, core and buffer, then simulates the whole macro at typical (1.2 V, 27 C) and prints the frequency at codes 4 and 59 and the supply current |
| `make test` | What CI runs: draws the three blocks, runs `signoff run` whole on every configuration in signoff/ (bluro.toml, bluro_bias.toml, bluro_buffer.toml and bluro_core.toml), prints the open items in signoff/pending, then runs the project's own tests, ending with a line `N passed, N failed` |

The project needs these tools, which it does not build.

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off. It simulates every bench at the typical, slow and fast corners and with fixed-seed mismatch, runs DRC, LVS and extraction on the drawn blocks, and judges each figure against the specification's limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending |
| ngspice 45 | Circuit simulation, with the kit's OSDI models and ngspice's digital models in the power-down bench |
| Magic and Netgen | Extraction and LVS of the drawn blocks, run by signoff |
| KLayout 0.30 and its Python module | Draws the blocks from the kit's PCells. `$PYTHON_EXE` names a Python that has the module |
| IHP SG13G2 kit under `$PDK_ROOT` | Device models, PCells and the sg13g2 standard cells that drive en, stby and the trim code in the benches |
| Icarus Verilog 13 | The trim FSM's bench and the search on the model |
| Yosys with read_slang, OpenROAD and OpenROAD-flow-scripts under `$FLOW_HOME` | The trim FSM through the stock flow on the ihp-sg13g2 platform |
| tclsh 8.6 with tcltest | Measurements, the model fit, the benches' scripts and the tests |

`.ci/run` installs tcl, make and patch from Debian where they are missing, checks that the machine tools, the kit and the flow are present, installs KLayout's Python module from PyPI if `$PYTHON_EXE` lacks it, and runs `make test`. The other make targets are below.

| Target | What it does |
|---|---|
| `make layout` | Draws the bias, core and buffer into build/layout/BLOCK.gds, which is never committed. `make layout-BLOCK` draws one |
| `make layout-picture` | Draws each block and writes its picture, doc/BLOCK.png |
| `make latchup` | Draws each block and holds each part of its active to the 20 um tie distances of LU.a and LU.b, which the kit's main deck checks for whole shapes only |
| `make crossings` | Runs the block benches at the crossings of process, supply, temperature, passives and rppd width, and writes runs/crossings.txt |
| `make startup-reltol` | Compares start-up times at reltol 1e-3 and 1e-5, and writes runs/startup_reltol.txt |
| `make results` | Copies the table of the last `signoff run signoff/bluro.toml` into doc/results.md |
| `make cpu-table ROOT=... CPU=...` | Prints where a finished sign-off tree's time went, by bench and planted fault, sharing the run's measured CPU minutes (CPU) over them |
| `make fsm` | Runs the trim FSM's self-checking bench in Icarus against the recorded model parameter sets |
| `make flow` | Runs the trim FSM through the stock OpenROAD flow into build/flow |
| `make linearity` | Writes the model's frequency and step at all 64 codes at every corner into runs/linearity.txt |
| `make plots RUN="..."` | Draws the datasheet's plots from the last whole sign-off run, which RUN names, and runs/linearity.txt. Installs Debian's gnuplot-nox where it is missing |

## 5 Files

The source is kept one block to a file and one folder to a kind of source.

| Folder | Contents |
|---|---|
| cir | SPICE subcircuits: bias, delay cell and ring, trim array, output load, core, buffer and the top level |
| layout | The scripts that draw the bias, core and buffer from the kit's PCells, one a block |
| model | The real-number SystemVerilog model and its fit |
| rtl | The trim FSM in SystemVerilog |
| flow | The OpenROAD flow's configuration, constraints and script for the trim FSM |
| bench | ngspice decks, the shared transient script, the FSM's testbenches, and the Tcl measurement, wake-up, post-processing, trim, FSM, flow, linearity, plot, tolerance, crossings and time-table scripts |
| signoff | Sign-off configurations of the macro and of the drawn bias, core and buffer, the locked copies of the specification's limits, and the pending list |
| doc | Datasheet with its plots, design review table, design failure notes, the pictures of the drawn blocks, and the results table that `make results` writes from a sign-off run |
| runs | Recorded results of the longer make targets, and the recorded attempts of a row that stands unmet |
| tests | Tests of the measurements, the fit and the report readers, the latch-up tie check of the drawn blocks and its tests, their input cases (with the recorded model parameter sets) and the planted fault patches |
