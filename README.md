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

The figures below come from the clean-clone CI run of commit f3afc8b on 2026-12-22 (`bash .ci/run` with an empty HOME, which runs `make test`). `signoff run signoff/bluro.toml` ended SIGNOFF OPEN, because the power-down current misses the project's own row at fast and stands in signoff/pending, and `signoff run signoff/bluro_core.toml` ended SIGNOFF PASS. The five planted faults were caught and the 267 own tests passed. In `signoff run signoff/bluro.toml` the core is extracted from its layout (capacitance only) and the bias, buffer and buffer input routes are schematics with estimated wire loads, which signoff labels "on the schematic". Each figure is the worst over the corners and mismatch samples, or the range for a row with two limits. doc/results.md holds signoff's whole table of that run. Against the run of commit 776ef3a the frequencies fell by about 0.24% (code 4 at typical from 3.008 to 3.001 MHz) with the new parts of the bias and buffer, whose share in it was not isolated, and the start-up times at slow grew by 0.8 us, since the wake pulse now holds the ring past the seed's release (Design failures, 9.4).

| Row | Limit | Figure | Where |
|---|---|---|---|
| osc_typ_code4 | at least 2.56 MHz | 3.001 MHz | typical |
| osc_typ_code59 | at most 2.56 MHz | 2.109 MHz | typical |
| osc_swing | at least 90% | 101.3% | fast |
| step_0_1 | 0.3 to 1.0% | 0.720 to 0.853% | slow |
| step_31_32 | 0.3 to 1.0% | 0.705 to 0.774% | slow |
| step_62_63 | 0.3 to 1.0% | 0.494 to 0.541% | fast |
| search_error (the FSM's search on the fitted model) | within 0.6% | -0.372 to -0.129% | slow |
| trimmed_error (transistors at the searched code) | within 1% | -0.372 to -0.161% | slow |
| vt_error | within 5% | -0.76 to +0.54% | slow |
| model_agreement (every run the fit did not use) | within 0.4% | -0.110 to +0.086% | fast |
| range_code4, 40 samples | at least 2.56 MHz | 2.599 MHz | slow, sample 20 |
| range_code59, 40 samples | at most 2.56 MHz | 2.492 MHz | fast, sample 8 |
| cold_oscillates, 40 samples | every sample | every sample | slow, 1.08 V, -20 C |
| startup_supply | at most 10 us | 2.91 us | slow |
| startup_enable | at most 10 us | 2.24 us | slow |
| bias_start | at most 10 us | 2.29 us | slow |
| duty | 45 to 55% | 49.7 to 50.8% | fast |
| supply_current | at most 40 uA | 29.0 uA | typical |
| fsm_failures, 28 cases in Icarus | none | 0 | |
| fsm_reset_unknowns | none | 0 | |
| flow_violations | none | 0 | |
| flow_setup_slack, slow and fast libraries, 5% derate | at least 0 ns | 19.6 ns | |
| flow_hold_slack | at least 0 ns | 0.116 ns | |
| drift (stretch) | within 2% | -0.39 to +0.81% | fast |
| jitter (stretch, estimate from .noise) | at most 150 ps | 129 ps | slow |

The design's own rows, in the same run, are below.

| Row | Limit | Figure | Where |
|---|---|---|---|
| stage_gain | at least 2.5 | 3.96 | fast |
| buffer_low and buffer_high, buffer DC output | 10% and 90% of vdd | 0.007 to 99.7% | fast |
| buffer_pair_vds | at least 0.1 V | 0.288 V | slow |
| trim_leakage, G R_L of one trim array | at most 0.2% | 0.165% | fast |
| bias_headroom | at least 0.1 V | 0.318 V | slow |
| duty_mismatch, 40 samples of the cold mismatch runs | 45 to 55% | 48.5 to 51.5% | slow, 1.08 V, -20 C |
| supply_coefficient_code0, kv fitted by the trim bench at 27 C | within 0.06 per volt | 0.0221 to 0.0339 per volt | fast |
| supply_coefficient_code62 | within 0.06 per volt | 0.0130 to 0.0272 per volt | fast |
| saturation_margin, ring tail and cascode V_DS - V_DSsat, code 63 | at least 50 mV at 1.08 V | 67.5 mV | fast, 1.08 V |
| model_step_31_32, from the trim bench's code terms | 0.3 to 1.0% | 0.609 to 0.837% | slow |
| enlow_clk | at most 10% of vdd | 0.0001% | fast |
| enlow_current | at most 100 nA | 161 nA, missed and pending | fast |
| standby_current, last 1 us of a 3 us standby | at most 8 uA | 4.61 uA | fast |
| standby_current_typ | at most 4 uA at typical | 3.03 uA | typical |
| wake_standby, full swing after stby falls, codes 0 and 63 | at most 1 us | 0.76 us | fast |
| whole_phase, shortest clk phase over stops and wakes | at least 40% of the period | 46.5% | slow |

Both stretch rows, drift and jitter, are met. signoff/pending lists what is not met or not built yet. The power-down current at fast is 161 nA against the project's row of 100 nA, since the stop latch's and wake logic's gates leak through their gates and gate-drain overlaps. Three attempts are recorded in runs/enlow_current and in Design failures, 9.5, the best of them 39.4 nA with thick-oxide gates, whose operating points ngspice could not find. The rows of the drawn bias, buffer and macro have their locked limits copied, but their configurations do not exist yet. The planted faults and the rows that caught them were the bias start-up injector on the wrong node (bias_start, 19.2 us at slow), the stop latch's clear on the wrong phase of the ring (whole_phase, 1.5 to 33.6% at all three corners), the FSM keeping the farther code (fsm_failures), one load segment shorted in the layout script (LVS), and the bit-5 capacitor plate on vss in the schematic and the layout script (core_step_31_32 of the drawn core's configuration).

The drawn core, with the load-rail header beside its load row, is signed off by `signoff run signoff/bluro_core.toml` in the same run, last line SIGNOFF PASS: zero DRC errors, an LVS match, and the step from code 31 to 32 of the extracted core with the schematic bias and buffer around it at 0.709 to 0.776% over the three corners. Its area is 45313 um2 (202.2 by 224.1 um). The picture below is drawn by `make layout-picture`.

![Drawn core](doc/bluro_core.png)

Three records come from make targets outside CI, each named with its own run. `make crossings` ran the block benches, the saturation margin among them, at the crossings of process, supply, temperature, passives and rppd width on commit 351e9d7, before the header and the stop latch (runs/crossings.txt), and every row was met there. The closest were step_31_32 at 0.864% with ff transistors and slow passives, the saturation margin at 65.4 mV with ss transistors and fast passives at 1.08 V, and code 4 at 2.603 MHz at slow with the rppd 24 nm narrower. runs/linearity.txt gives the model's frequency and step at all 64 codes from the parameter sets that the trim bench fitted in the CI run of commit e01235a, whose transistor figures are those above, and its largest step is 0.853% from code 0 to 1 at slow. The start-up times at reltol 1e-3 and 1e-5 agree within 0.06% on the first cut's schematic (runs/startup_reltol.txt), and that record was not run again on the second cut.

### 3.1 Simulation time

The CI run above took 25.7 minutes on 8 cores and 116.3 CPU minutes (user and system time of `time bash .ci/run`), within the budget of 180 CPU minutes, with nothing else running on the machine. The clean-clone CI run of commit e01235a, with the same benches and circuits, took 26.3 minutes and 119.5 CPU minutes. The clean-clone CI run of commit ecd9728, which changes only how the trim bench writes its decks (the same decks byte for byte) and a comment, gave the same figures (values.csv identical), the same verdicts, the five faults caught and 267 own tests passed, in 34.1 minutes and 157.1 CPU minutes (user 156.0 and system 1.3). Every part of that run was about a third slower on the same transients, with nothing else of the project running, so the machine's speed moves the figure, and the margin to 180 CPU minutes is small on a slower machine. The table below shows where the time went, against the run of commit 776ef3a before the standby work. It is made by `make cpu-table` on each run's tree, which reads the start and end of every one-thread ngspice run and every other command from its log, and shares the run's measured CPU minutes over the parts in that proportion. The phases bench and its planted fault take a quarter of the time, the other macro transients took 9 to 30% more CPU time with the stop latch and wake logic in, and the cold mismatch runs now take trtol 4.

| Part | Transients, 776ef3a | Simulated (us) | CPU minutes | Transients, f3afc8b | Simulated (us) | CPU minutes |
|---|---:|---:|---:|---:|---:|---:|
| mc_range | 160 | 852 | 21.3 | 160 | 852 | 23.3 |
| mc_cold | 80 | 772 | 15.1 | 80 | 772 | 21.6 |
| trim | 116 | 598 | 14.3 | 122 | 640 | 19.0 |
| phases | | | | 12 | 388 | 14.6 |
| startup | 12 | 396 | 6.5 | 12 | 396 | 8.4 |
| steps | 18 | 96 | 2.3 | 18 | 96 | 2.9 |
| enlow | 6 | 120 | 2.0 | 6 | 120 | 2.6 |
| osc, current, duty | 14 | 74 | 1.5 | 14 | 74 | 2.2 |
| bias, gain, leak, buffer_dc, jitter, margin | 15 | 353 | 1.5 | 15 | 353 | 1.9 |
| fsm, flow | 0 | 0 | 2.9 | 0 | 0 | 2.8 |
| core configuration (core bench, DRC, LVS) | 6 | 39 | 1.2 | 6 | 39 | 1.3 |
| fault latch_clear_phase | | | | 12 | 388 | 14.2 |
| fault trim_bit5_plate | 6 | 39 | 0.9 | 6 | 39 | 1.1 |
| faults bias_no_startup, fsm_farther, layout_load_short | 6 | 249 | 0.4 | 6 | 249 | 0.6 |
| Total | 439 | 3588 | 70.1 | 469 | 4405 | 116.3 |

Every row and sample is kept. A frequency run lasts thirteen periods of its code, estimated from the code and the corner. The cold mismatch runs end thirteen periods after 3.6 us and also give duty_mismatch. The bit-5 fault is caught by the drawn core's two-run step bench. The solver runs at reltol 1e-3 and trtol 14 with a 3 ns maximum step, except the cold mismatch runs, which take trtol 4 (Design failures, 9.6), and the trim bench runs its points one at a time.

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
| tests | Tests of the measurements, the fit and the report readers, their input cases (with the recorded model parameter sets) and the planted fault patches |
