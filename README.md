# BLURO

BLURO is a production-trimmed 2.56 MHz system clock for low-voltage microcontrollers, built as a hard macro on IHP SG13G2 for a 1.08 to 1.32 V core rail. A three-stage ring of symmetric differential delay cells sets the period. Each cell is an NMOS pair with matched rppd load resistors, an NMOS tail and a cap_cmim on its tail node, so its delay follows the load RC and its swing follows tail current times load resistance. The frequency is trimmed with capacitance: a 6-bit binary array of MIM capacitors, switched to ground by NMOS, sits on each of the six ring outputs. A weak-inversion beta multiplier biases the tails, and a mirror-loaded pair with a current-starved inverter turns the ring's differential output into the CMOS clock.

## 1 Block diagram

The macro's blocks and signals are shown below.

```
            en                         t0..t5 (trim code)
            |                               |
      +-----v------+  nbias, seed  +--------v-----------------------------+
vdd ->| bluro_bias |-------------->| bluro_core                           |
      | beta mult. |               |  three delay cells in a ring         |
      | start-up   |               |  six output loads: fixed MIM, NMOS   |
      +------------+               |  gate capacitor, 6-bit MIM trim      |
            | nbias                +-------------------+------------------+
            |                               outp, outn |
            |                      +-------------------v------------------+
            +--------------------->| bluro_buffer                         |--> clk
                   en ------------>| pair, starved inverter, inverters    |
                                   +--------------------------------------+
```

## 2 Ports

The macro `bluro` (cir/bluro.spice) has the pins listed below. Logic levels are those of the core rail.

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | Core rail, 1.08 to 1.32 V |
| en | input | High runs the bias, ring and buffer. Low powers them down and holds clk low |
| t0 to t5 | input | Trim code, t5 the most significant bit. A higher code adds capacitance and lowers the frequency |
| clk | output | CMOS clock, for one sg13g2_buf_4 input and 100 fF of wire |

## 3 Results

The figures below come from the CI run of commit 8857a74 on 2026-12-21 (`signoff run signoff/bluro.toml`, last line SIGNOFF OPEN), with the core extracted from its layout (capacitance only) and the bias, buffer and buffer input routes as schematics with estimated wire loads. signoff labels such a mixed run "on the schematic". Each figure is the worst over the corners and mismatch samples, or the range for a row with two limits. The schematic column repeats the CI run of commit d44a87b, made before the core was drawn. Between the two the buffer was recentred for duty under mismatch and the fixed MIM capacitor of each output shrank from 24.78 to 24.33 um a side to recentre the trim range after extraction (Design failures, 3.1 and 4.5), so a row's change is not due to extraction alone. doc/results.md holds the whole table of the newer run.

| Row | Limit | Schematic (d44a87b) | Extracted core (8857a74) | Where, extracted |
|---|---|---|---|---|
| osc_typ_code4 | at least 2.56 MHz | 3.109 MHz | 3.092 MHz | typical |
| osc_typ_code59 | at most 2.56 MHz | 2.059 MHz | 2.061 MHz | typical |
| osc_swing | at least 90% | 100.1% | 100.1% | fast |
| step_0_1 | 0.3 to 1.0% | 0.881 to 0.948% | 0.895 to 0.965% | slow |
| step_31_32 | 0.3 to 1.0% | 0.667 to 0.762% | 0.552 to 0.669% | fast |
| step_62_63 | 0.3 to 1.0% | 0.604 to 0.633% | 0.559 to 0.594% | fast |
| trimmed_error (search on transistors) | within 1% | -0.29% | -0.38% | slow |
| vt_error | within 5% | -2.81% | -3.03% | slow |
| range_code4, 40 samples | at least 2.56 MHz | 2.614 MHz | 2.605 MHz | slow, sample 30 |
| range_code59, 40 samples | at most 2.56 MHz | 2.519 MHz | 2.510 MHz | fast, sample 23 |
| cold_oscillates, 40 samples | every sample | every sample | every sample | slow, 1.08 V, -20 C |
| startup_supply | at most 10 us | 2.79 us | 2.76 us | slow |
| startup_enable | at most 10 us | 2.28 us | 2.25 us | slow |
| bias_start | at most 10 us | 1.99 us | 1.99 us | slow |
| duty | 45 to 55% | 46.4% | 49.8 to 50.8% | fast |
| duty_mismatch, 40 samples (own row) | 45 to 55% | not run | 46.2 to 52.9% | slow, sample 32 |
| supply_current | at most 40 uA | 20.6 uA | 19.1 uA | typical |
| enlow_current (own row) | at most 1 uA | 0.99 uA | 0.987 uA | fast |
| drift (stretch) | within 2% | -2.66%, missed | -2.66%, missed | slow |
| jitter (stretch, estimate from .noise) | at most 150 ps | 226 ps, missed | 230 ps, missed | slow |

The drawn core itself is signed off by `signoff run signoff/bluro_core.toml` in the same CI run, last line SIGNOFF PASS: zero DRC errors, an LVS match, and the step from code 31 to 32 of the extracted core with the schematic bias and buffer around it met at every corner. Its area is 40671 um2 (176 by 231.5 um), and the layout fault (one load segment shorted by its metal) is caught by LVS. The picture below is drawn by `make layout-picture`.

![Drawn core](doc/bluro_core.png)

The rows of the model, the trim FSM and its flow came after that run and are given below from development runs on the final logic and model (the trim bench on the extracted core at each corner, `signoff sim signoff/bluro.toml trim fsm flow`). doc/datasheet.md gives every characteristic with its schematic, extracted and model figure, the trim procedure and the integration views.

| Row | Limit | Figure | Where |
|---|---|---|---|
| search_error (the FSM's search on the fitted model) | within 0.6% | -0.378 to +0.114% | slow, code 8 |
| trimmed_error (transistors at the searched code) | within 1% | -0.378 to +0.095% | slow |
| vt_error | within 5% | -3.03 to +2.31% | slow, 1.08 V, -20 C |
| model_agreement (every run the fit did not use) | within 0.4% | -0.240 to +0.131% | fast, code 15 at 1.2 V, 27 C |
| fsm_failures, 24 cases in Icarus | none | 0 | |
| fsm_reset_unknowns | none | 0 | |
| flow_violations | none | 0 | |
| flow_setup_slack, slow and fast libraries, 5% derate | at least 0 ns | 19.6 ns | slow |
| flow_hold_slack | at least 0 ns | 0.12 ns | fast |

signoff/pending is empty: every row of the specification is met in these runs, and the stretch rows drift and jitter miss and gate nothing. The last whole CI run on a clean clone covered commit 0728a1b, before the model check gained its extra runs and the model its range and unknown-input handling. It ended SIGNOFF PASS on both configurations, with every row met (model_agreement -0.148 to +0.131% over its twelve check points then), the four planted faults caught and 184 own tests passed. It took 76.2 minutes on 8 cores and 434 CPU minutes while development runs of the trim bench loaded the machine, against the 120 minutes allowed and the 30 aimed at. The trim bench runs 38 or 39 transients a corner and the bit-5 fault reruns it at every corner, which with the extracted core and the mismatch rows keeps CI well over 30 minutes.

The design's own rows are all met on the extracted core: stage gain at least 3.13, the buffer's DC output from 0.009% to 99.6% of vdd, its pair drain-source voltage at least 0.129 V, the trim array's leakage load at most 0.165% (at fast), the bias stack margin at least 0.32 V, and with en low a clk level of at most 0.0005% of vdd. In that run, one duty transient of the mismatch bench reached its operating point only through ngspice's transient fallback, and its figure counts like the others.

Before the corners were closed, `make crossings` ran the block benches at the crossings of process, supply, temperature, passives and rppd width, on the extracted core, and every row was met there (runs/crossings.txt). The closest were step_0_1 at 0.965% at slow, -20 C and 1.32 V, and code 59 at 2.511 MHz at fast with the rppd 30 nm wider.

The start-up times at reltol 1e-3 and 1e-5 agree within 0.06% (runs/startup_reltol.txt, on the schematic). One 8 us transient of the whole macro at typical, code 27, took 38.7 s of CPU with the extracted core, against 15.2 s on the schematic (ngspice alone on the osc bench's generated deck, timed with /usr/bin/time on an idle machine). The extracted core brings 738 capacitors and 50 more nodes, one for the body of each rppd segment. The CI run of commit 8857a74 on a clean clone took 76.3 minutes on 8 cores and 391 CPU minutes, while other jobs loaded the machine (load average 10 to 14), and the CI run of commit 74043c6 on a quieter machine took 40.6 minutes and 303 CPU minutes. Both exceed the 30 minutes aimed at because each transient of the extracted core costs about 2.5 times that of the schematic, and the 80 transients of the duty mismatch row came with it. No row was cut.

## 4 Use

Two commands run everything on a machine with the tools below.

| Command | What it does |
|---|---|
| `make run` | Draws the core, then simulates the whole macro at typical (1.2 V, 27 C) and prints the frequency at codes 4 and 59 and the supply current |
| `make test` | What CI runs: draws the core, runs `signoff run` whole on signoff/bluro.toml and on signoff/bluro_core.toml, prints the open items in signoff/pending, then runs the project's own tests, ending with a line `N passed, N failed` |

The project needs these tools, which it does not build.

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off. It simulates every bench at the typical, slow and fast corners and with fixed-seed mismatch, runs DRC, LVS and extraction on the drawn core, and judges each figure against the specification's limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending |
| ngspice 45 | Circuit simulation, with the kit's OSDI models and ngspice's digital models in the power-down bench |
| Magic and Netgen | Extraction and LVS of the core, run by signoff |
| KLayout 0.30 and its Python module | Draws the core from the kit's PCells. `$PYTHON_EXE` names a Python that has the module |
| IHP SG13G2 kit under `$PDK_ROOT` | Device models, PCells and the sg13g2 standard cells that drive en and the trim code in the benches |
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
| bench | ngspice decks, the shared transient script, the FSM's testbenches, and the Tcl measurement, post-processing, trim, FSM, flow, linearity, plot, tolerance and crossings scripts |
| signoff | Sign-off configurations of the macro and of the drawn core, the locked copies of the specification's limits, and the pending list |
| doc | Datasheet with its plots, design review table, design failure notes, the picture of the core, and the results table that `make results` writes from a sign-off run |
| runs | Recorded results of the longer make targets |
| tests | Tests of the measurements, the fit and the report readers, their input cases (with the recorded model parameter sets) and the planted fault patches |
