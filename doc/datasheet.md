# BLURO 2.56 MHz trimmed clock macro on IHP SG13G2

## 1 Description

BLURO is a 2.56 MHz system clock for microcontrollers that run from a 1.08 to 1.32 V core rail. It starts from the rail without a crystal and is trimmed once at test against a 32.768 kHz reference, after which its code is stored in the microcontroller's non-volatile memory and reloaded after every reset.

A three-stage ring of symmetric differential delay cells sets the period. Each cell is an NMOS pair with matched rppd load resistors, a cascoded NMOS tail and a MIM capacitor on its tail node, so its delay follows the load RC and its swing follows tail current times load resistance. Each of the ring's six outputs carries a fixed MIM capacitor, a PMOS gate capacitor and a 6-bit binary array of MIM capacitors switched to ground by NMOS, which trims the frequency. A weak-inversion beta multiplier biases the tails and their cascodes. Its pair's drains and the tails' drains are held off the rail, so the supply moves the frequency by about 3% per volt. A mirror-loaded pair with a current-starved inverter turns the ring's differential output into the CMOS clock. A latch in the buffer stops and releases the clock only at the end of a whole phase, between run, a standby in which the bias keeps running, and power-down. The trim FSM, `bluro_trim`, is synthesised into sg13g2 standard cells. It counts clock cycles against the reference, searches the code from its top bit down, keeps the nearer of the final code and its neighbour, and latches it.

## 2 Block diagram

The analog macro and the trim FSM connect as shown below.

```
              on, wake               trim[5:0] from bluro_trim
              |                          |
         +----v-----+nbias, ncas+--------v-----------------------------+
 vdd --->| bias     |---------->| core: ring of 3 stages, cascoded tails|
         | beta mult|  seed     | 6 rppd loads, 3 tail MIM capacitors  |
         | start-up |     |     | 6 loads: MIM, PMOS gate, 6-bit trim  |
         | wake     |     |     | load-rail header, opened by pd       |
         +----------+     |     +--------------------------+-----------+
          kick ^ ready    |                     outp, outn |
               |          |     +--------------------------v-----------+
               +----------+---->| buffer: mirror-loaded pair, starved  |--> clk
                 en, stby ----->| inverter, stop latch, mode gates     |
                                +--------------------------------------+
 reference (tester) --> bluro_trim (clocked by clk) --> trim[5:0], done, fail
```

## 3 Pins

The analog macro `bluro` has the pins below. Logic levels are those of the core rail.

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | Core rail, 1.08 to 1.32 V |
| en | input | High runs the macro. Low powers it down once the high phase in progress has ended, and clk stays low |
| stby | input | With en high, high puts the macro in standby once the high phase in progress has ended: the bias runs, the ring and buffer stop and clk stays low |
| t0 to t5 | input | Trim code, t5 the most significant bit. A higher code adds capacitance and lowers the frequency |
| clk | output | CMOS clock for one sg13g2_buf_4 input and 100 fF of wire |

The trim FSM `bluro_trim` has the pins below. The reference pin is named `reference`, because `ref` is a SystemVerilog keyword.

| Pin | Direction | Function |
|---|---|---|
| clk | input | The macro's clk |
| rst_n | input | Asynchronous reset, released synchronously. Sets the code register to the typical code (26) and clears done and fail |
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

The table below gives each characteristic from transistors and from the model where each exists. The transistor column comes from the clean-clone CI run of commit 667d8fc (`signoff run signoff/bluro.toml`), in which the bias, core and buffer are extracted from their layouts and the wiring between them is an estimate. The model column evaluates the real-number model with the parameter sets recorded in tests/cases, which the trim bench fitted in its run on commit ac10793 (`signoff sim signoff/bluro.toml trim`). The trim bench of the CI run fitted sets of its own, whose f0 lies within 0.001% and whose capacitance terms c0 to c5 lie within 0.08% of the recorded sets', so the first agreement row is for that run's fit and the second for the recorded sets. The transistor runs used the settings of the README's simulation time section. A figure is the worst over tt, slow and fast, or the range for a characteristic with two limits, at the corner's own supply and temperature unless the conditions say otherwise.

| Characteristic | Conditions | Limit | Transistors | Model |
|---|---|---|---|---|
| Frequency, code 4 | tt, 1.2 V, 27 C | at least 2.56 MHz | 2.994 MHz | 2.991 MHz (a fitted point) |
| Frequency, code 59 | tt, 1.2 V, 27 C | at most 2.56 MHz | 2.106 MHz | 2.106 MHz |
| Step, code 0 to 1 | 1.2 V, 27 C | 0.3 to 1.0% | 0.715 to 0.865% | 0.710 to 0.864% |
| Step, code 31 to 32 | 1.2 V, 27 C | 0.3 to 1.0% | 0.704 to 0.774% | 0.635 to 0.816% |
| Step, code 62 to 63 | 1.2 V, 27 C | 0.3 to 1.0% | 0.494 to 0.541% | 0.495 to 0.590% |
| Search error, model frequency at the searched code | 1.2 V, 27 C | within 0.6% | | +0.077 to +0.281% |
| Trimmed error, at the searched code | 1.2 V, 27 C | within 1% | +0.067 to +0.234% | |
| Trimmed frequency against 2.56 MHz | 1.08 to 1.32 V, -20 to 85 C | within 5% | -0.32 to +0.87% | |
| Drift against the 1.2 V, 27 C value (stretch) | 1.08 to 1.32 V, -20 to 85 C | within 2% | -0.49 to +0.81% | |
| Supply coefficient kv, fitted at codes 0 and 62 | 27 C | within 0.06 per volt (own limit) | 0.013 to 0.033 per volt | |
| Model against transistors, same code | every run of the trim bench that the fit did not use | within 0.4% | | -0.117 to +0.067% |
| Recorded parameter sets against transistors, same code | every run of the trim bench, code 0 at each corner's own supply and temperature among them | within 0.4% (own limit) | | -0.118 to +0.068% |
| Code 4, 40 mismatch samples | slow and fast, 1.2 V, 27 C | at least 2.56 MHz | 2.599 MHz | |
| Code 59, 40 mismatch samples | slow and fast, 1.2 V, 27 C | at most 2.56 MHz | 2.494 MHz | |
| Oscillation, 40 mismatch samples, codes 0 and 63 | slow, 1.08 V, -20 C | every sample | every sample | |
| Full swing after a 1 us supply ramp | codes 0 and 63 | at most 10 us | 2.83 us | |
| Full swing after en | codes 0 and 63 | at most 10 us | 2.18 us | |
| Duty cycle | codes 0 and 63 | 45 to 55% | 50.5 to 51.6% | |
| Duty cycle, 40 mismatch samples | slow, 1.08 V, -20 C, codes 0 and 63 | 45 to 55% | 48.5 to 53.1% | |
| Supply current, without the trim logic | tt, 1.2 V, 27 C | at most 40 uA | 29.1 uA | |
| Standby current, last 1 us of a 3 us standby | tt, 1.2 V, 27 C | at most 4 uA | 3.05 uA | |
| Standby current, last 1 us of a 3 us standby | every corner | at most 8 uA | 4.59 uA | |
| Full swing after stby falls | codes 0 and 63 | at most 1 us | 0.62 us | |
| Shortest clk phase from a stop request to 20 periods after the next wake | code 0, and code 63 in standby | at least 40% of the period | 47.5% | |
| Supply current with en low | stopped on either clk edge | at most 100 nA (own limit) | 161 nA, not met | |
| clk level with en low | stopped on either clk edge | at most 10% of vdd (own limit) | 0.0001% | |
| Tail and cascode saturation margin | code 63, 1.08 V | at least 50 mV (own limit) | 67.5 mV | |
| Period jitter, estimate from .noise of the delay cell (stretch) | | at most 150 ps | 130 ps | |

The trimmed code was 26 at tt, 7 at slow and 52 at fast. The supply coefficient is fitted by the trim bench at 27 C from runs at 1.08 and 1.32 V at codes 0 and 62, and it stays under 0.034 per volt because the bias pair's drains and the tails' drains are held off the rail. The power-down current is largest at fast, 85 C and 1.32 V, and misses the project's own row there (section 7). The jitter figure is an estimate: ngspice has no periodic noise analysis, so the output noise of one delay cell at its crossing point from .noise is divided by the slope there and scaled by the square root of six transitions a period. It meets the stretch row, as does the drift. The frequency is counted at the ring's differential crossings, which clk follows one for one. The trim bench starts the off trim plates at their running level and reads settled frequencies, while the other benches start them at 0 V, and their runs of 13 periods read up to 0.3% above the settled frequency at low codes (Design failures, 8.7 and 11.1).

The plot below gives the model's frequency against code at 1.2 V and 27 C at the three corners (`make plots`, from runs/linearity.txt).

![Frequency against code](frequency_code.png)

The trimmed frequency on transistors over supply and temperature is below. It comes from the trim bench's runs in the same CI run.

![Trimmed frequency](trimmed_frequency.png)

Start-up after a 1 us supply ramp at code 63, from the startup bench's runs in the same CI run, is below. The three plots are drawn by bench/plots.tcl from runs/linearity.txt and from the folder of that CI run. `make plots` runs the same script on the last sign-off run of this machine.

![Start-up](startup.png)

## 6 Trim procedure

The macro is trimmed once at test, at 1.2 V and 27 C, with the trim FSM on the same die. The code that the search finds is stored with its complement in the microcontroller's non-volatile memory and reloaded after every reset. The steps are below.

1. Power the part at 1.2 V and 27 C, hold en high and release rst_n. The code register holds the typical code (26), so the clock runs near 2.56 MHz at typical while untrimmed.
2. Drive `reference` with a 32.768 kHz square wave whose frequency is within 0.01% of nominal. The reference's error moves the trimmed frequency by the same fraction, and a reference that is off by more than the trim range in the direction of the part's own error passes unflagged, so its accuracy is a test condition.
3. Raise start while the FSM is idle, as a pulse of at least one clk cycle or a level held until done. A trim begins on the rising edge of start, taken through a two-flop synchroniser, and holding start high does not begin another trim. Start clears done and fail. The FSM counts clk cycles over 32 reference periods (976.6 us), where 2500 counts mean 2.56 MHz and one count is 0.04%. It tries each bit from t5 down, then measures the final code and its neighbour across the target, keeps the nearer, and measures that code once more.
4. Wait for done. A trim takes at most nine windows, 298 reference periods (9.1 ms) from start to done. A stopped clock never sets done, so the tester must apply its own time-out, 12 ms being enough, and reject a part that misses it.
5. Read done and fail. With fail clear, the latched code's count in its last window lies within 2500 +/- 15 (0.6%). With fail set, the count lay outside, or no reference edge arrived within 256 clk cycles (the register then returns to the typical code). Reject a part that ends with fail set.
6. Read trim[5:0] and store the word {~trim, trim}, the complement in bits 11 to 6, in non-volatile memory.
7. After every reset or power cycle, drive code_in with the stored word and assert load while the FSM is idle. A word whose upper half is the complement of its lower half enters the code register within one clk cycle, with done set and fail clear. An unwritten word (all ones) or any other word that does not check leaves the register at its code and sets done and fail, so the firmware can tell an untrimmed part.

Start and load are ignored while a trim runs, and a reset at any time returns the FSM to idle with the typical code. stby must stay low during a trim. A standby within a counting window shortens that window's count, and the trim can still end with fail clear, at the same or a neighbouring code, because fail judges only the latched code's last window.

## 7 Standby and power-down

The macro has three states, set by en and stby as below. The currents and wake-up times are the worst over the corners in the CI run of section 5 (667d8fc), at codes 0 and 63.

| en | stby | State | Bias | Ring and buffer | clk | Supply current | Wake-up to full swing |
|---|---|---|---|---|---|---|---|
| 1 | 0 | run | running | running | clock | 29.1 uA at typical | |
| 1 | 1 | standby | running, nbias branch off | stopped, rail closed | low | 3.05 uA at typical, 4.59 uA at most | 0.62 us after stby falls |
| 0 | x | power-down | off | stopped, rail open | low | 11.3 nA at typical, 161 nA at most | 2.18 us after en rises |

A stop request, en falling or stby rising, is taken by a latch in the buffer only while clk is low. A request that arrives in a high phase lets that phase end, and one that arrives in a low phase stops clk before its next rising edge, so clk always ends low after a whole high phase. The latch then stops the tails and the nbias branch, and with en low it also stops the bias and opens a PMOS header, 24u/0.3u in four fingers, between vdd and the ring's load rail, while a small NMOS pulls the rail to vss. A ring that gives no edge is stopped by a time-out of 0.33 to 0.51 us over the corners (development runs of the buffer with its inputs held).

On a wake, en rising or stby falling with en high, the bias's wake pulse holds the ring in a known state while nbias recharges, and the latch releases clk at the start of a low phase once the ring has left that state. After en or a supply ramp the start-up seed runs first and the pulse follows it. The first clk phases are whole, and the shortest phase from any stop request to the end of the first 20 periods after the next wake is 47.5% of the settled period over the corners, against a row of 40% (bench phases: en and stby a quarter period into a high and a low phase, en rising, a 1 us supply ramp, stby falling, a stop before the ring runs and en falling in standby). Standby and power-down currents are taken from transients, over the last 1 us of a 3 us standby and over the last 5 us with en low.

The plot below shows a standby at code 0 at typical from the phases bench of the same CI run: stby rises a quarter period into a high phase, clk ends that phase and stays low, the supply current falls to the bias's, and clk returns after stby falls.

![Standby](standby.png)

The power-down current misses the project's own row of 100 nA at fast, 85 C and 1.32 V, where the control gates of the stop latch and the wake logic add gate and overlap leakage (Design failures, 9.5). The row stands in signoff/pending with its three recorded attempts. In development runs of the schematic macro the header drops 3.4 mV at slow, 1.08 V and -20 C and 4.0 mV at typical while the ring runs, and leaks 9.9 nA when off at fast, 85 C and 1.32 V (Design failures, 9.1).

The trim FSM runs on clk, so it is frozen in standby and power-down, and it keeps its code register while the rail stays up. A standby during a trim can end it with fail clear (section 6).

## 8 Layout

The core (ring, loads, tail capacitors, trim arrays and the load-rail header) is drawn by one script from the kit's PCells, layout/bluro_core.py, which `make layout` runs into build/layout/bluro_core.gds. It measures 202.2 by 224.1 um (45313 um2). The twelve load halves sit in one common-centroid row, p1 n1 p2 n2 p3 n3 n3 p3 n2 p2 n1 p1, with a dummy at each end, and each pair is drawn as interdigitated halves. Each stage's cascode sits directly over its own tail, with the short node between them in Metal1. The substrate ties lie on the vss line under the tails and beside each cascode, so that every part of the core's N+ active is within the 20 um of LU.b. The six output loads are identical columns in one orientation, each under its output, holding its fixed MIM, its trim array and its PMOS gate capacitor in an n-well of its own tied to that output. Sign-off of the drawn core shows zero DRC errors and an LVS match.

![Drawn core](bluro_core.png)

The bias is drawn by layout/bluro_bias.py as one row of devices, 274.4 by 89.1 um (24454 um2). The beta multiplier's unit sits at the centre of the K device's sixteen fingers, which are split into two-finger pieces with a substrate tap inside each half, and the PMOS mirror and its copies (diode, unit, nbias copy and cascode-gate copies) form one interdigitated row. The resistor R_B is ten straight pieces in series with a dummy on each side, and each rppd's pieces are shortened to make up for their end resistance, so that the series sum at typical is within 0.01% of the schematic's. The row ends carry dummy gate poly with no diffusion under it, because shorted dummy transistors upset ngspice's operating point with the kit's models (Design failures, 10.1).

![Drawn bias](bluro_bias.png)

The buffer is drawn by layout/bluro_buffer.py in two rows of transistor pairs that share the vdd rail, 66.4 by 70.8 um (4702 um2), with the time-out's MIM and rppd above. The comparator is at the left end, its input pair in the order A B B A and its mirror as A A B B B B A A, each between dummy gate poly, and the clock gates are to its right, so the comparator's high-impedance nodes share no wiring span with ringb or clk. The stop latch's two transistors on starve and ringb sit beside the clock gates to keep those nodes light (Design failures, 10.3).

![Drawn buffer](bluro_buffer.png)

Each block has its own sign-off configuration (signoff/bluro_bias.toml, signoff/bluro_buffer.toml and signoff/bluro_core.toml), which runs DRC, LVS and extraction and one row on that block. The kit's main DRC deck holds the latch-up rule LU.b to whole active shapes, so `make latchup` holds each part of every block's active to LU.a and LU.b (each part of P+ active in an n-well within 20 um of a tie of that well, and of N+ active in the substrate within 20 um of a substrate tie), and all three drawn blocks passed it in the own tests of the clean-clone CI runs of commits 667d8fc and 12ebca4. Every block labels its ports and the inner nets that the benches probe on Metal2. The wiring between the blocks is still an estimate, the 10 fF on each buffer input in cir/bluro.spice.

The trim FSM is hardened by `make flow` on a die of 170 by 170 um with a 130 by 130 um core, routed with no violation. Its setup slack is 19.6 ns and its hold slack 0.117 ns at the slow and fast libraries with a 5% derate and clk constrained at 200 ns (code 0 at fast runs at about 257 ns), and it holds 628 cells, from the flow bench of the clean-clone CI run of commit 667d8fc.

## 9 Integration views

The views below are delivered with the macro.

| View | File | Use |
|---|---|---|
| Transistor netlist | cir/bluro.spice with cir/bluro_bias.spice, cir/bluro_core.spice, cir/bluro_buffer.spice and their leaf files | Simulation of the whole macro |
| Block layouts | build/layout/bluro_bias.gds, bluro_core.gds and bluro_buffer.gds, written by `make layout` | Placement of the three blocks, and their extraction by sign-off |
| Real-number model | model/bluro.sv with a parameter file per corner (tests/cases/model_tt.par, model_slow.par, model_fast.par), recorded from the trim bench's run on commit ac10793 | Simulation of the clock in the microcontroller's logic benches |
| Trim FSM | rtl/bluro_trim.sv | Synthesis with the microcontroller's logic, or the hardened block from `make flow` (build/flow) |

The model gives clk from the code, supply and temperature, stops it at the end of a high phase when en falls or stby rises, and starts it again after the wake-up delays wake_pd (from en) and wake_sb (from stby), which the trim bench measures on transistors at each corner. Its equation is below, with the parameters of section 5.

```
f = f0 (1 + kv dV + kv2 dV^2) (1 + k1 dT + k2 dT^2) (1 + kvt dV dT + kvtt dV dT^2) / (1 + x + a5 b5 c5 (x - c5))
x = sum of b_i c_i over the six bits,  dV = V - 1.2,  dT = T - 27
```

Here b_i is bit i of the code and c_i the capacitance of bit i relative to the code-0 load, and each supply and temperature coefficient k stands for k + kx x, so the law moves with the switched load. At each corner the trim bench fits f0, c0 to c5 and a5 from code 0, the six single-bit codes and code 62 at 1.2 V and 27 C, and the law at codes 0 and 62 from runs at 1.08 and 1.32 V (27 C), -20 and 85 C (1.2 V), 1.26 V with 85 C and 1.14 V with -20 C. Its runs start the off trim plates at their running level, so the model gives the settled frequency. The recorded sets agree with all 117 transistor runs of that bench within -0.118 to +0.068% (section 5), and every sign-off run holds them to 0.4% of the bench's runs in the row delivered_model_agreement. The model's ports are real vdd and temp, en, stby, trim[5:0] and clk. Outside 1.08 to 1.32 V or -20 to 85 C it reports an error and drives clk to x. Its first clk edge after en comes wake_pd after en rises, the time to the first rising edge, while full swing after a supply ramp takes the start-up time of section 5.

The macro has no Liberty view, because it is an analog oscillator. Its timing toward the logic is the clk period of section 5.
