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

The figures below come from the CI run of commit d44a87b on 2026-12-20 (`signoff run signoff/bluro.toml`, last line SIGNOFF OPEN), and every one of them is from the schematic with estimated wire loads, because no layout is drawn yet. Each figure is the worst over the corners and mismatch samples, or the range for a row with two limits. doc/results.md holds that run's whole table.

| Row | Limit | Figure | Where |
|---|---|---|---|
| osc_typ_code4 | at least 2.56 MHz | 3.109 MHz | typical |
| osc_typ_code59 | at most 2.56 MHz | 2.059 MHz | typical |
| osc_swing | at least 90% | 100.1% | fast |
| step_0_1 | 0.3 to 1.0% | 0.881 to 0.948% | slow |
| step_31_32 | 0.3 to 1.0% | 0.667 to 0.762% | slow |
| step_62_63 | 0.3 to 1.0% | 0.604 to 0.633% | fast |
| trimmed_error (search on transistors) | within 1% | -0.29% | typical |
| vt_error | within 5% | -2.81% | slow |
| range_code4, 40 samples | at least 2.56 MHz | 2.614 MHz | slow, sample 17 |
| range_code59, 40 samples | at most 2.56 MHz | 2.519 MHz | fast, sample 23 |
| cold_oscillates, 40 samples | every sample | every sample | slow, 1.08 V, -20 C |
| startup_supply | at most 10 us | 2.79 us | slow |
| startup_enable | at most 10 us | 2.28 us | slow |
| bias_start | at most 10 us | 1.99 us | slow |
| duty | 45 to 55% | 46.4% | slow |
| supply_current | at most 40 uA | 20.6 uA | typical |
| drift (stretch) | within 2% | -2.66%, missed | slow |
| jitter (stretch, estimate from .noise) | at most 150 ps | 226 ps, missed | slow |

The search_error and model_agreement rows wait for the real-number model, and the fsm and flow rows wait for the trim logic. signoff/pending lists them with every other part not yet built. The design's own rows are all met: stage gain at least 3.13, the buffer's DC output from 0.003% to 98.3% of vdd, its pair drain-source voltage at least 0.14 V, the trim array's leakage load at most 0.165% (at fast), the bias stack margin at least 0.32 V, and with en low a clk level of at most 0.0005% of vdd and a supply current of at most 0.99 uA (at fast, against 1 uA). In that run, the code 4 transient of mismatch sample 35 at slow reached its operating point only through ngspice's transient fallback. Its ring amplitude check passed, so its figure (2.643 MHz) counts.

The start-up times at reltol 1e-3 and 1e-5 agree within 0.06% (runs/startup_reltol.txt). One 8 us transient of the whole macro at typical, code 27, took 15.2 s of CPU (ngspice alone on the osc bench's generated deck, timed with /usr/bin/time), against a plan of 20 s, and the whole CI run took 20.3 minutes on 8 cores, 137 CPU minutes.

## 4 Use

Two commands run everything on a machine with the tools below.

| Command | What it does |
|---|---|
| `make run` | Simulates the whole macro at typical (1.2 V, 27 C) and prints the frequency at codes 4 and 59 and the supply current |
| `make test` | What CI runs: `signoff run signoff/bluro.toml` whole, the list of open items in signoff/pending, then the project's own tests, ending with a line `N passed, N failed` |

The project needs these tools, which it does not build.

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off. It simulates every bench at the typical, slow and fast corners and with fixed-seed mismatch, and judges each figure against the specification's limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending |
| ngspice 45 | Circuit simulation, with the kit's OSDI models |
| IHP SG13G2 kit under `$PDK_ROOT` | Device models and the sg13g2 standard cells that drive en and the trim code in the benches |
| tclsh 8.6 with tcltest | Measurements, the trim search and the tests |

`.ci/run` installs tcl, make and patch from Debian where they are missing, checks that the three machine tools are present, and runs `make test`. The start-up agreement at two solver tolerances is `make startup-reltol`, which writes runs/startup_reltol.txt.

## 5 Files

The source is kept one block to a file and one folder to a kind of source.

| Folder | Contents |
|---|---|
| cir | SPICE subcircuits: bias, delay cell and ring, trim array, output load, core, buffer and the top level |
| bench | ngspice decks, the shared transient script, and the Tcl measurement, post-processing, trim search and tolerance scripts |
| signoff | Sign-off configuration, the locked copy of the specification's limits, and the pending list |
| doc | Design review table, design failure notes, and the results table that `make results` writes from a sign-off run |
| runs | Recorded results of the longer make targets |
| tests | Tests of the measurements, their input cases and the planted fault patches |
