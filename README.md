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

The figures below come from the clean-clone CI run of commit 776ef3a on 2026-12-21 (`bash .ci/run` with an empty HOME, which runs `make test`). Both configurations ended SIGNOFF PASS, the four planted faults were caught and the 208 own tests passed. In `signoff run signoff/bluro.toml` the core is extracted from its layout (capacitance only) and the bias, buffer and buffer input routes are schematics with estimated wire loads, which signoff labels "on the schematic". Each figure is the worst over the corners and mismatch samples, or the range for a row with two limits. doc/results.md holds signoff's whole table of that run. The later commits record the parameter sets that the trim bench fitted in it and change documents, and clean-clone CI runs of two of them, commits bd779e4 and cefd121, ended SIGNOFF PASS on both configurations with the same figures and 208 own tests passed, in 11.2 minutes and 74.2 CPU minutes and in 10.9 minutes and 70.5 CPU minutes.

| Row | Limit | Figure | Where |
|---|---|---|---|
| osc_typ_code4 | at least 2.56 MHz | 3.008 MHz | typical |
| osc_typ_code59 | at most 2.56 MHz | 2.114 MHz | typical |
| osc_swing | at least 90% | 101.4% | fast |
| step_0_1 | 0.3 to 1.0% | 0.707 to 0.838% | slow |
| step_31_32 | 0.3 to 1.0% | 0.704 to 0.776% | slow |
| step_62_63 | 0.3 to 1.0% | 0.495 to 0.542% | fast |
| search_error (the FSM's search on the fitted model) | within 0.6% | -0.091 to +0.048% | |
| trimmed_error (transistors at the searched code) | within 1% | -0.093 to +0.066% | |
| vt_error | within 5% | -0.50 to +0.67% | |
| model_agreement (every run the fit did not use) | within 0.4% | -0.114 to +0.098% | |
| range_code4, 40 samples | at least 2.56 MHz | 2.608 MHz | slow, sample 9 |
| range_code59, 40 samples | at most 2.56 MHz | 2.504 MHz | fast, sample 8 |
| cold_oscillates, 40 samples | every sample | every sample | slow, 1.08 V, -20 C |
| startup_supply | at most 10 us | 2.11 us | slow |
| startup_enable | at most 10 us | 1.44 us | slow |
| bias_start | at most 10 us | 2.29 us | slow |
| duty | 45 to 55% | 49.6 to 50.4% | |
| supply_current | at most 40 uA | 29.1 uA | typical |
| fsm_failures, 25 cases in Icarus | none | 0 | |
| fsm_reset_unknowns | none | 0 | |
| flow_violations | none | 0 | |
| flow_setup_slack, slow and fast libraries, 5% derate | at least 0 ns | 19.6 ns | |
| flow_hold_slack | at least 0 ns | 0.116 ns | |
| drift (stretch) | within 2% | -0.41 to +0.76% | fast |
| jitter (stretch, estimate from .noise) | at most 150 ps | 127 ps | slow |

The design's own rows, in the same run, are below.

| Row | Limit | Figure | Where |
|---|---|---|---|
| stage_gain | at least 2.5 | 3.97 | fast |
| buffer_low and buffer_high, buffer DC output | 10% and 90% of vdd | 0.007 to 99.7% | fast |
| buffer_pair_vds | at least 0.1 V | 0.288 V | slow |
| trim_leakage, G R_L of one trim array | at most 0.2% | 0.165% | fast |
| bias_headroom | at least 0.1 V | 0.317 V | slow |
| duty_mismatch, 40 samples of the cold mismatch runs | 45 to 55% | 48.1 to 51.8% | slow, 1.08 V, -20 C |
| supply_coefficient_code0, kv fitted by the trim bench at 27 C | within 0.06 per volt | 0.0190 to 0.0318 per volt | fast |
| supply_coefficient_code62 | within 0.06 per volt | 0.0100 to 0.0257 per volt | fast |
| saturation_margin, ring tail and cascode V_DS - V_DSsat, code 63 | at least 50 mV at 1.08 V | 66.9 mV | fast, 1.08 V |
| model_step_31_32, from the trim bench's code terms | 0.3 to 1.0% | 0.620 to 0.814% | |
| enlow_clk | at most 10% of vdd | 0.0005% | fast |
| enlow_current | at most 100 nA | 42.3 nA | fast |

Both stretch rows, drift and jitter, are met. signoff/pending lists what is not built yet: the rows of the drawn bias, buffer and macro, whose locked limits are copied but whose configurations do not exist, and the standby state and the stop at the end of a whole clock phase, whose first circuits stopped ngspice in too many runs (Design failures, 9.2). The power-down header of that work is built, and the power-down current fell from 456 to 42.3 nA at fast. The planted faults and the rows that caught them were the bias start-up injector on the wrong node (bias_start), the FSM keeping the farther code (fsm_failures), one load segment shorted in the layout script (LVS), and the bit-5 capacitor plate on vss in the schematic and the layout script (core_step_31_32 of the drawn core's configuration, which read -19.5% at typical in a development run).

The drawn core, with the load-rail header beside its load row, is signed off by `signoff run signoff/bluro_core.toml` in the same run, last line SIGNOFF PASS: zero DRC errors, an LVS match, and the step from code 31 to 32 of the extracted core with the schematic bias and buffer around it at 0.709 to 0.778% over the three corners. Its area is 45313 um2 (202.2 by 224.1 um). The picture below is drawn by `make layout-picture`.

![Drawn core](doc/bluro_core.png)

Three records come from make targets outside CI, each named with its own run. `make crossings` ran the block benches, the saturation margin among them, at the crossings of process, supply, temperature, passives and rppd width on commit 351e9d7, before the header (runs/crossings.txt), and every row was met there. The closest were step_31_32 at 0.864% with ff transistors and slow passives, the saturation margin at 65.4 mV with ss transistors and fast passives at 1.08 V, and code 4 at 2.603 MHz at slow with the rppd 24 nm narrower. runs/linearity.txt gives the model's frequency and step at all 64 codes from the parameter sets that the trim bench fitted in the CI run above, and its largest step is 0.838% from code 0 to 1 at slow. The start-up times at reltol 1e-3 and 1e-5 agree within 0.06% on the first cut's schematic (runs/startup_reltol.txt), and that record was not run again on the second cut.

### 3.1 Simulation time

The CI run above took 10.8 minutes on 8 cores and 70.1 CPU minutes (user and system time of `time bash .ci/run`), within the budget of 180 CPU minutes, with nothing else running on the machine. The clean-clone CI run of commit 060a122 ran the same 439 transients over the same simulated time in 24.1 minutes and 153.4 CPU minutes, while a crossings run and a schematic run shared its machine at the lowest priority, so the CPU figure moves by a factor of two with the machine's load and speed. Design failures, 8.8, gives the time cuts of the second cut. The table below shows where the time went in both runs. It is made by `make cpu-table` on each run's tree, which reads the start and end of every one-thread ngspice run and every other command from its log, and shares the run's measured CPU minutes over the parts in that proportion.

| Part | Transients, 060a122 | Simulated (us) | CPU minutes | Transients, 776ef3a | Simulated (us) | CPU minutes |
|---|---:|---:|---:|---:|---:|---:|
| mc_range | 160 | 852 | 44.6 | 160 | 852 | 21.3 |
| mc_cold | 80 | 772 | 29.9 | 80 | 772 | 15.1 |
| trim | 116 | 598 | 30.8 | 116 | 598 | 14.3 |
| startup | 12 | 396 | 17.6 | 12 | 396 | 6.5 |
| steps | 18 | 96 | 5.0 | 18 | 96 | 2.3 |
| enlow | 6 | 120 | 5.8 | 6 | 120 | 2.0 |
| osc, current, duty | 14 | 74 | 4.3 | 14 | 74 | 1.5 |
| bias, gain, leak, buffer_dc, jitter, margin | 15 | 353 | 3.5 | 15 | 353 | 1.5 |
| fsm, flow | 0 | 0 | 6.8 | 0 | 0 | 2.9 |
| core configuration (core bench, DRC, LVS) | 6 | 39 | 2.0 | 6 | 39 | 1.2 |
| fault trim_bit5_plate | 6 | 39 | 1.9 | 6 | 39 | 0.9 |
| faults bias_no_startup, fsm_farther, layout_load_short | 6 | 249 | 0.9 | 6 | 249 | 0.4 |
| Total | 439 | 3588 | 153.4 | 439 | 3588 | 70.1 |

Every row and sample is kept. A frequency run lasts thirteen periods of its code, estimated from the code and the corner. The cold mismatch runs end thirteen periods after 3.6 us and also give duty_mismatch. The bit-5 fault is caught by the drawn core's two-run step bench. The solver runs at reltol 1e-3 and trtol 14 with a 3 ns maximum step, except the cold mismatch runs, which keep trtol 7, and the trim bench runs its points one at a time.

## 4 Use

Two commands run everything on a machine with the tools below.

| Command | What it does |
|---|---|
| `make run` | Draws the core, then simulates the whole macro at typical (1.2 V, 27 C) and prints the frequency at codes 4 and 59 and the supply current |
| `make test` | What CI runs: draws the core, runs `signoff run` whole on every configuration in signoff/ (bluro.toml and bluro_core.toml), prints the open items in signoff/pending, then runs the project's own tests, ending with a line `N passed, N failed` |

The project needs these tools, which it does not build.

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off. It simulates every bench at the typical, slow and fast corners and with fixed-seed mismatch, runs DRC, LVS and extraction on the drawn core, and judges each figure against the specification's limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending |
| ngspice 45 | Circuit simulation, with the kit's OSDI models and ngspice's digital models in the power-down bench |
| Magic and Netgen | Extraction and LVS of the core, run by signoff |
| KLayout 0.30 and its Python module | Draws the core from the kit's PCells. `$PYTHON_EXE` names a Python that has the module |
| IHP SG13G2 kit under `$PDK_ROOT` | Device models, PCells and the sg13g2 standard cells that drive en, stby and the trim code in the benches |
| Icarus Verilog 13 | The trim FSM's bench and the search on the model |
| Yosys with read_slang, OpenROAD and OpenROAD-flow-scripts under `$FLOW_HOME` | The trim FSM through the stock flow on the ihp-sg13g2 platform |
| tclsh 8.6 with tcltest | Measurements, the model fit, the benches' scripts and the tests |

`.ci/run` installs tcl, make and patch from Debian where they are missing, checks that the machine tools, the kit and the flow are present, installs KLayout's Python module from PyPI if `$PYTHON_EXE` lacks it, and runs `make test`. The other make targets are below.

| Target | What it does |
|---|---|
| `make layout` | Draws the core into build/layout/bluro_core.gds, which is never committed |
| `make layout-picture` | Draws the core and writes its picture, doc/bluro_core.png |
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
| layout | The script that draws the core from the kit's PCells |
| model | The real-number SystemVerilog model and its fit |
| rtl | The trim FSM in SystemVerilog |
| flow | The OpenROAD flow's configuration, constraints and script for the trim FSM |
| bench | ngspice decks, the shared transient script, the FSM's testbenches, and the Tcl measurement, post-processing, trim, FSM, flow, linearity, plot, tolerance, crossings and time-table scripts |
| signoff | Sign-off configurations of the macro and of the drawn core, the locked copies of the specification's limits, and the pending list |
| doc | Datasheet with its plots, design review table, design failure notes, the picture of the core, and the results table that `make results` writes from a sign-off run |
| runs | Recorded results of the longer make targets |
| tests | Tests of the measurements, the fit and the report readers, their input cases (with the recorded model parameter sets) and the planted fault patches |
