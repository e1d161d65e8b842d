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
| en | input | High runs the bias, ring and buffer; low powers them down and holds clk low |
| t0 to t5 | input | Trim code, t5 the most significant bit; a higher code adds capacitance and lowers the frequency |
| clk | output | CMOS clock, for one sg13g2_buf_4 input and 100 fF of wire |

## 3 Results

RESULTS

## 4 Use

Two commands run everything on a machine with the tools below.

| Command | What it does |
|---|---|
| `make run` | Simulates the whole macro at typical (1.2 V, 27 C) and prints the frequency at codes 4 and 59 and the supply current |
| `make test` | What CI runs: `signoff run signoff/bluro.toml` whole, the list of open items in signoff/pending, then the project's own tests, ending with a line `N passed, N failed` |

The project needs these tools, which it does not build.

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off. It simulates every bench at the typical, slow and fast corners and with fixed-seed mismatch, and judges each figure against the specification's limits. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in signoff/pending |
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
| doc | Design review table and design failure notes |
| tests | Tests of the measurements, their input cases and the planted fault patches |
