# BLURO 2.56 MHz trimmed clock macro on IHP SG13G2

## 1 Description

BLURO is a 2.56 MHz system clock for microcontrollers that run from a 1.08 to 1.32 V core rail. It starts from the rail without a crystal and is trimmed once at test against a 32.768 kHz reference, after which its code is stored in the microcontroller's non-volatile memory and reloaded after every reset.

A three-stage ring of symmetric differential delay cells sets the period. Each cell is an NMOS pair with matched rppd load resistors, a cascoded NMOS tail and a MIM capacitor on its tail node, so its delay follows the load RC and its swing follows tail current times load resistance. Each of the ring's six outputs carries a fixed MIM capacitor, a PMOS gate capacitor and a 6-bit binary array of MIM capacitors switched to ground by NMOS, which trims the frequency. A weak-inversion beta multiplier biases the tails and their cascodes. Its pair's drains and the tails' drains are held off the rail, so the supply moves the frequency by about 3% per volt. A mirror-loaded pair with a current-starved inverter turns the ring's differential output into the CMOS clock. The trim FSM, `bluro_trim`, is synthesised into sg13g2 standard cells. It counts clock cycles against the reference, searches the code from its top bit down, keeps the nearer of the final code and its neighbour, and latches it.

## 2 Block diagram

The analog macro and the trim FSM connect as shown below.

```
              en                     trim[5:0] from bluro_trim
              |                          |
         +----v-----+nbias, ncas+--------v-----------------------------+
 vdd --->| bias     |---------->| core: ring of 3 stages, cascoded tails|
         | beta mult|     |     | 6 rppd loads, 3 tail MIM capacitors  |
         | start-up |     |     | 6 loads: MIM, PMOS gate, 6-bit trim  |
         +----------+     |     +--------------------------+-----------+
                          |                     outp, outn |
                          |     +--------------------------v-----------+
                          +---->| buffer: mirror-loaded pair, starved  |--> clk
                      en ------>| inverter, inverters; clk low if en low|
                                +--------------------------------------+
 reference (tester) --> bluro_trim (clocked by clk) --> trim[5:0], done, fail
```

## 3 Pins

The analog macro `bluro` has the pins below. Logic levels are those of the core rail.

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | Core rail, 1.08 to 1.32 V |
| en | input | High runs the bias, ring and buffer. Low powers them down and holds clk low |
| t0 to t5 | input | Trim code, t5 the most significant bit. A higher code adds capacitance and lowers the frequency |
| clk | output | CMOS clock for one sg13g2_buf_4 input and 100 fF of wire |

The trim FSM `bluro_trim` has the pins below. The reference pin is named `reference`, because `ref` is a SystemVerilog keyword.

| Pin | Direction | Function |
|---|---|---|
| clk | input | The macro's clk |
| rst_n | input | Asynchronous reset, released synchronously. Sets the code register to the typical code (27) and clears done and fail |
| start | input | Taken through a two-flop synchroniser. Its rising edge starts a trim while idle and clears done and fail, so start may be a pulse of at least one clk cycle or a level held until done; holding it does not begin another trim |
| reference | input | Tester reference, 32.768 kHz, asynchronous to clk |
| code_in[11:0] | input | Stored word: the code in bits 5 to 0 and its complement in bits 11 to 6 |
| load | input | While idle, copies a checked stored code into the code register without a reference |
| trim[5:0] | output | Code register, to t5 to t0 of the macro |
| done, fail | output | Trim or load finished. fail marks a latched code whose count lies more than 15 from 2500, a missing reference or a stored word that does not check |

## 4 Operating conditions

The macro meets its characteristics under the conditions below.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Core supply vdd | 1.08 | 1.2 | 1.32 | V |
| Junction temperature | -20 | 27 | 85 | C |
| clk load | | one sg13g2_buf_4 input and 100 fF of wire | | |
| Reference frequency on `reference` during a trim | | 32.768 | | kHz |
| Reference accuracy during a trim | | | 0.01 | % |
| Trim conditions | | 1.2 V, 27 C | | |

The process corners are those of the kit: typical (tt), slow (ss MOS with the slow resistor and capacitor corners, at 1.08 V and -20 C) and fast (ff MOS with the fast resistor and capacitor corners, at 1.32 V and 85 C).

## 5 Electrical characteristics

The table below gives each characteristic from transistors and from the model where each exists. The first cut's schematic column was not run again on the second cut. The transistor column comes from the clean-clone CI run of commit 776ef3a (`signoff run signoff/bluro.toml`), in which the core is extracted from its layout and the bias and buffer are schematics with estimated wire loads. The model column evaluates the real-number model with the parameter sets recorded in tests/cases, which the trim bench fitted in that run, and its search and agreement rows come from the trim bench in the same run. The transistor runs used the settings of the README's simulation time section. A figure is the worst over tt, slow and fast, or the range for a characteristic with two limits, at the corner's own supply and temperature unless the conditions say otherwise.

| Characteristic | Conditions | Limit | Transistors | Model |
|---|---|---|---|---|
| Frequency, code 4 | tt, 1.2 V, 27 C | at least 2.56 MHz | 3.008 MHz | 3.008 MHz (a fitted point) |
| Frequency, code 59 | tt, 1.2 V, 27 C | at most 2.56 MHz | 2.114 MHz | 2.114 MHz |
| Step, code 0 to 1 | 1.2 V, 27 C | 0.3 to 1.0% | 0.707 to 0.838% | 0.707 to 0.838% |
| Step, code 31 to 32 | 1.2 V, 27 C | 0.3 to 1.0% | 0.704 to 0.776% | 0.620 to 0.814% |
| Step, code 62 to 63 | 1.2 V, 27 C | 0.3 to 1.0% | 0.495 to 0.542% | 0.492 to 0.571% |
| Search error, model frequency at the searched code | 1.2 V, 27 C | within 0.6% | | -0.091 to +0.048% |
| Trimmed error, at the searched code | 1.2 V, 27 C | within 1% | -0.093 to +0.066% | |
| Trimmed frequency against 2.56 MHz | 1.08 to 1.32 V, -20 to 85 C | within 5% | -0.50 to +0.67% | |
| Drift against the 1.2 V, 27 C value (stretch) | 1.08 to 1.32 V, -20 to 85 C | within 2% | -0.41 to +0.76% | |
| Supply coefficient kv, fitted at codes 0 and 62 | 27 C | within 0.06 per volt (own limit) | 0.010 to 0.032 per volt | |
| Model against transistors, same code | every run the fit did not use | within 0.4% | | -0.114 to +0.098% |
| Code 4, 40 mismatch samples | slow and fast, 1.2 V, 27 C | at least 2.56 MHz | 2.608 MHz | |
| Code 59, 40 mismatch samples | slow and fast, 1.2 V, 27 C | at most 2.56 MHz | 2.504 MHz | |
| Oscillation, 40 mismatch samples, codes 0 and 63 | slow, 1.08 V, -20 C | every sample | every sample | |
| Full swing after a 1 us supply ramp | codes 0 and 63 | at most 10 us | 2.11 us | |
| Full swing after en | codes 0 and 63 | at most 10 us | 1.44 us | |
| Duty cycle | codes 0 and 63 | 45 to 55% | 49.6 to 50.4% | |
| Duty cycle, 40 mismatch samples | slow, 1.08 V, -20 C, codes 0 and 63 | 45 to 55% | 48.1 to 51.8% | |
| Supply current, without the trim logic | tt, 1.2 V, 27 C | at most 40 uA | 29.1 uA | |
| Supply current with en low | stopped on either clk edge | at most 100 nA (own limit) | 42.3 nA | |
| clk level with en low | stopped on either clk edge | at most 10% of vdd (own limit) | 0.0005% | |
| Tail and cascode saturation margin | code 63, 1.08 V | at least 50 mV (own limit) | 66.9 mV (schematic ring, margin bench) | |
| Period jitter, estimate from .noise of the delay cell (stretch) | | at most 150 ps | 127 ps | |

The trimmed code was 27 at tt, 8 at slow and 53 at fast. The supply coefficient is fitted by the trim bench at 27 C from runs at 1.08 and 1.32 V at codes 0 and 62, and it stays under 0.032 per volt because the bias pair's drains and the tails' drains are held off the rail. The power-down current is largest at fast, 85 C and 1.32 V (section 7). The jitter figure is an estimate: ngspice has no periodic noise analysis, so the output noise of one delay cell at its crossing point from .noise is divided by the slope there and scaled by the square root of six transitions a period. It meets the stretch row, as does the drift. The frequency is counted at the ring's differential crossings, which clk follows one for one, and a run of 13 periods reads up to 0.3% above the settled frequency at low codes while the off trim plates settle (Design failures, 8.7).

The plot below gives the model's frequency against code at 1.2 V and 27 C at the three corners (`make plots`, from runs/linearity.txt).

![Frequency against code](frequency_code.png)

The trimmed frequency on transistors over supply and temperature is below. It comes from the trim bench's runs in the clean-clone CI run of commit 776ef3a.

![Trimmed frequency](trimmed_frequency.png)

Start-up after a 1 us supply ramp at code 63, from the startup bench's runs in the same CI run, is below. The three plots are drawn by bench/plots.tcl from runs/linearity.txt and from the folder of that CI run. `make plots` runs the same script on the last sign-off run of this machine.

![Start-up](startup.png)

## 6 Trim procedure

The macro is trimmed once at test, at 1.2 V and 27 C, with the trim FSM on the same die. The code that the search finds is stored with its complement in the microcontroller's non-volatile memory and reloaded after every reset. The steps are below.

1. Power the part at 1.2 V and 27 C, hold en high and release rst_n. The code register holds the typical code (27), so the clock runs near 2.56 MHz at typical while untrimmed.
2. Drive `reference` with a 32.768 kHz square wave whose frequency is within 0.01% of nominal. The reference's error moves the trimmed frequency by the same fraction, and a reference that is off by more than the trim range in the direction of the part's own error passes unflagged, so its accuracy is a test condition.
3. Raise start while the FSM is idle, as a pulse of at least one clk cycle or a level held until done. A trim begins on the rising edge of start, taken through a two-flop synchroniser, and holding start high does not begin another trim. Start clears done and fail. The FSM counts clk cycles over 32 reference periods (976.6 us), where 2500 counts mean 2.56 MHz and one count is 0.04%. It tries each bit from t5 down, then measures the final code and its neighbour across the target, keeps the nearer, and measures that code once more.
4. Wait for done. A trim takes at most nine windows, 298 reference periods (9.1 ms) from start to done. A stopped clock never sets done, so the tester must apply its own time-out, 12 ms being enough, and reject a part that misses it.
5. Read done and fail. With fail clear, the latched code's count in its last window lies within 2500 +/- 15 (0.6%). With fail set, the count lay outside, or no reference edge arrived within 256 clk cycles (the register then returns to the typical code). Reject a part that ends with fail set.
6. Read trim[5:0] and store the word {~trim, trim}, the complement in bits 11 to 6, in non-volatile memory.
7. After every reset or power cycle, drive code_in with the stored word and assert load while the FSM is idle. A word whose upper half is the complement of its lower half enters the code register within one clk cycle, with done set and fail clear. An unwritten word (all ones) or any other word that does not check leaves the register at its code and sets done and fail, so the firmware can tell an untrimmed part.

Start and load are ignored while a trim runs, and a reset at any time returns the FSM to idle with the typical code.

## 7 Power-down

With en low the bias, ring and buffer are off, and an NMOS holds the starved inverter's output low, so clk stays low and never floats. The buffer's en inverter also opens a PMOS header, 24u/0.3u in four fingers, between vdd and the ring's load rail, and a small NMOS pulls the rail to vss, so the outputs, their gate capacitors and the tails' drains fall and stop leaking. The power-down current is largest at the fast corner, 42.3 nA in the CI run of section 5, and 1.8 nA at typical in the same run. In development runs of the schematic macro the header drops 3.4 mV at slow, 1.08 V and -20 C and 4.0 mV at typical while the ring runs, which only lowers the outputs' common level, and it leaks 9.9 nA when off at fast, 85 C and 1.32 V (Design failures, 9.1).

clk falls as soon as en falls, so a high phase in progress is cut short, and the first high phase after en rises can be short as well. A stop at the end of a whole high phase, a release in a whole phase and a standby state with the bias running are not built yet. After en rises, full-swing output arrives within the start-up time of section 5. The trim FSM runs on clk, so it is frozen with en low, and it keeps its code register while the rail stays up.

## 8 Layout

The core (ring, loads, tail capacitors, trim arrays and the load-rail header) is drawn by one script from the kit's PCells, layout/bluro_core.py, which `make layout` runs into build/layout/bluro_core.gds. It measures 202.2 by 224.1 um (45313 um2). The twelve load halves sit in one common-centroid row, p1 n1 p2 n2 p3 n3 n3 p3 n2 p2 n1 p1, with a dummy at each end, and each pair is drawn as interdigitated halves. Each stage's cascode sits directly over its own tail, with the short node between them in Metal1. The six output loads are identical columns in one orientation, each under its output, holding its fixed MIM, its trim array and its PMOS gate capacitor in an n-well of its own tied to that output. Sign-off of the drawn core shows zero DRC errors and an LVS match. The bias and buffer are not drawn yet and are simulated as schematics with estimated wire loads.

![Drawn core](bluro_core.png)

The trim FSM is hardened by `make flow` on a die of 170 by 170 um with a 130 by 130 um core, routed with no violation. Its setup slack is 19.6 ns and its hold slack 0.116 ns at the slow and fast libraries with a 5% derate and clk constrained at 200 ns (code 0 at fast runs at about 257 ns), from the flow bench of the clean-clone CI run of commit 776ef3a. A development run of `make flow` on the same logic placed 644 cells.

## 9 Integration views

The views below are delivered with the macro.

| View | File | Use |
|---|---|---|
| Transistor netlist | cir/bluro.spice with cir/bluro_bias.spice, cir/bluro_core.spice, cir/bluro_buffer.spice and their leaf files | Simulation of the whole macro |
| Core layout | build/layout/bluro_core.gds, written by `make layout` | Placement of the core, and its extraction by sign-off |
| Real-number model | model/bluro.sv with a parameter file per corner (tests/cases/model_tt.par, model_slow.par, model_fast.par) | Simulation of the clock in the microcontroller's logic benches |
| Trim FSM | rtl/bluro_trim.sv | Synthesis with the microcontroller's logic, or the hardened block from `make flow` (build/flow) |

The model gives clk from the code, supply and temperature and holds it low while en is low. Its equation is below, with the parameters of section 5.

```
f = f0 (1 + kv dV + kv2 dV^2) (1 + k1 dT + k2 dT^2) (1 + kvt dV dT + kvtt dV dT^2) / (1 + x + a5 b5 c5 (x - c5))
x = sum of b_i c_i over the six bits,  dV = V - 1.2,  dT = T - 27
```

Here b_i is bit i of the code and c_i the capacitance of bit i relative to the code-0 load, and each supply and temperature coefficient k stands for k + kx x, so the law moves with the switched load. At each corner the trim bench fits f0, c0 to c5 and a5 from code 0, the six single-bit codes and code 62 at 1.2 V and 27 C, and the law at codes 0 and 62 from runs at 1.08 and 1.32 V (27 C), -20 and 85 C (1.2 V), 1.26 V with 85 C and 1.14 V with -20 C. The model's ports are real vdd and temp, en, trim[5:0] and clk. Outside 1.08 to 1.32 V or -20 to 85 C it reports an error and drives clk to x. Its first clk edge comes half a period after en rises, while the macro takes the start-up time of section 5, and a bench that needs that delay must add it.

The macro has no Liberty view, because it is an analog oscillator. Its timing toward the logic is the clk period of section 5.
