# BLURO design failures

Each note gives a failure met while designing, its cause and its fix. The figures come from development runs of the block and macro benches (`signoff sim` at the corner named), on the schematic in sections 1 to 3 unless a note says that the core was extracted, and on the extracted core in section 4, except where a note names a whole sign-off run.

## 1 Bias

### 1.1 nbias unit cannot be the weak-inversion reference
The mirror unit on nbias (sg13_lv_nmos 4u/2u) runs at a gm/Id of 16.6 /V at 2.7 uA and typical, in moderate inversion, so as the beta multiplier's reference it would not give I_B R_B = V_T ln K. Fix: the pair has its own 20u/2u unit at I_B/2 per branch with an 8x partner, and a doubled PMOS copy feeds the 4u/2u diode that sets nbias. R_B grows to about 56 kOhm.

### 1.2 Seed never rose after a fast ramp
With a latch that flipped on a current threshold, the loop at fast started by itself at about 0.35 V of supply during the ramp, so the latch flipped before the rail was up and seed never went high. Fix: a 1/30 PMOS copy of pbias charges a 75 fF MIM on the latch node, so the latch flips 0.5 to 1.3 us after branch two conducts.

### 1.3 Wide PMOS fingers do not copy
In the kit's model one 20 um PMOS finger copied only 1.6 times a 10 um finger. Fix: every bias PMOS uses 10 um fingers.

### 1.4 A supply ramp hides a dead start-up
A 1 us ramp starts the loop by itself, because pbias lags vdd and the mirror conducts, so a bench that only ramps the supply passed with the injector disabled. Fix: the bias bench also restarts the bias by en after a power-down, where the loop stays off at slow without its start-up, and bias_start judges both cases.

### 1.5 Tails copy more than I_B
The 4u/2u tail copies carried about 1.3 I_B, because their drains sit near 0.6 to 0.9 V against 0.29 V on the diode and the short device's output conductance lifts the copy. With the 8u/4u unit of section 2.6 a ring tail still carries 1.21 I_B at typical (an operating point of the gain bench). Not fixed: the stage gain and supply current keep their margins with the larger tail current, and I_T R_L, not I_T alone, sets the swing.

## 2 Ring and trim

### 2.1 Stage delay shorter than planned
The planned loads (9.3 fF unit, 1.0 pF code-0 load) gave 3.81 MHz at code 27 instead of 2.56 MHz. A three-stage ring never settles between edges, so the stage delay is about 0.46 R_L C_L, not 0.60 to 0.69, and the tail capacitor speeds each crossing. Fix: with R_L kept at 80 kOhm, the loads were scaled to a code-0 load near 1.43 pF and a 13.04 fF unit, which keeps the unit near 0.91% of the code-0 load and the non-MIM share near 0.33.

### 2.2 Exactly binary bits read short behind their switches
The ring sees an on bit as about C - 3 R_on C^2 / (R_L C_L), so with exactly binary capacitors the step from code 31 to 32 was 0.25%, below the 0.3% limit. Fix: bits 2 to 5 are enlarged beyond their binary value, bit 5 by 0.8 of a unit.

### 2.3 Short pair lost gain at fast
A 10u/0.5u pair gave a stage gain of 2.55 at fast with 2.7 uA, too near the 2.5 floor. Fix: a 20u/1u pair, whose output resistance stays well above R_L.

### 2.4 Narrow switches leak more
In this kit a 0.15 um minimum-length switch leaks 256 pA off against 188 pA at 0.2 um, so scaling switches down by bit raised the leakage load. Fix: every switch is 0.2u/0.13u; bit 5's R_on C is still near 1% of R_L C_L.

### 2.5 Frequency transient over its time budget
A 12 us transient of the whole macro took about 20 s of CPU at typical with a 2 ns maximum step, and a 5 ns step moved the frequency by 0.09%. Fix: the ring settles within 1.5 us of its initial imbalance, so the frequency benches run 8 us, which leaves ten whole periods at the lowest frequency. Section 7.1 replaces the fixed length.

### 2.6 Trim range lost to mismatch and an off-centre design
In the first whole sign-off run, code 4 at slow fell to 2.550 MHz in one of 40 mismatch samples (mean 2.601 MHz, sigma 1.09%), while code 59 at fast kept 4.0% of margin on average. The spread came mostly from the 4u/2u mirror units. Their current mismatch, about 3% by hand estimate, moves each stage's swing, to which the frequency responds with a log-sensitivity near 0.28, and enlarging them halved the spread in 10-sample runs. Fix: the mirror unit became 8u/4u (four times the area, the same W/L), which cut the sigma to about 0.46% at slow in those runs, and the fixed MIM shrank by 35 fF per output to centre the range between slow and fast. The 4 um length exceeds the plan's 1 to 2 um for tail devices. nbias then carries an estimated 1.7 pF of gate (hand figure from the gate areas), and bias_start stays under 2 us in the sign-off run.

## 3 Buffer

### 3.1 Duty cycle off centre and spread under mismatch
In 40 fixed-seed mismatch samples at slow, the duty cycle ran from 41.6 to 51.0% with a sigma of 1.87%, and 16 of the 80 figures were under 45%. The nominal duty was 46.4% at slow. The drive node swings from near vdd down to the starved inverter's trip point at vdd - V_SG, about 0.44 V, but only 0.12 V up from the tail, so with the 8u/1u pull-up gate on it drive fell 11 ns later than it rose at slow. The input offset was about 3.8 mV rms, from the 0.8u/4u pair and from the 4u/1u mirror, whose mismatch the pair's low gm/Id of 10 /V magnified. Each millivolt moves the duty by about 0.4% at slow, because the ring's differential slope at the crossing is low. Fix: the pull-up became 4u/0.5u at a quarter of I_B with a 2u/4u sink, which cuts the load on drive by a factor of four and keeps the two edges within 3 ns of each other at every corner. The mirror became 16u/1u in weak inversion and the pair 1.6u/2.4u, which keeps the pair's drain-source voltage at 0.129 V at slow. In development runs (`signoff sim signoff/bluro.toml duty mc_duty`) the nominal duty became 49.8 to 50.8% at tt, slow and fast, and the 40 samples at slow ran from 46.2 to 52.9% (sigma 1.40%) on the extracted core. A 6 um2 pair cut the sigma to about 1.0% but slowed the ring by 0.6%, which the trim range cannot spare, so the pair was held at 3.84 um2. The row duty_mismatch holds this case.

### 3.2 Power-down current close to its limit at fast
With en low at fast, 85 C and 1.32 V the macro draws 0.99 uA against the 1 uA limit of its own enlow_current row. An operating point of the macro at fast with en low put 0.68 uA in gate tunnelling through the six output gate capacitors (113 nA each) and 0.27 uA in the four mirror copies on nbias (68 nA each). The gate current also flows while the ring runs, set by each output's common level, which the trim code does not move. Not fixed in this cut: a gate capacitor of thicker oxide, or a series switch on en under each tail, would remove most of it.

## 4 Core layout

### 4.1 Shapes off the manufacturing grid
The first DRC run of the drawn core flagged shapes off the grid, because devices placed at half their odd sizes landed between grid points. Fix: every placement and box in the layout script is snapped to the 5 nm grid.

### 4.2 Single vias under the minimum metal area
Pads of a single via fell under the minimum area on Metal1 to Metal4. Fix: gate contacts get larger Metal1 pads, and the bottom-plate connections of the MIM capacitors are 2 by 2 via stacks.

### 4.3 TopMetal1 notch and width
TopMetal1 failed its notch rule (TM1.b) where a 1.64 um spine met a 2.1 um via pad, and its width rule (TM1.a) where an entry tab met the spine. Fix: both are drawn 2.1 um wide.

### 4.4 Output buses across the whole core
The first floorplan bused every ring output across the full width of the core, which put about 70 fF of wiring on each output and 18 fF between complementary outputs, and the extracted ring ran 5.4% below the schematic at code 31 and typical. Fix: each load column sits under its output's resistor terminal and the pairs are clustered below, which brought the wiring to 40 to 44 fF per output and the extracted ring to 2.8% below the schematic (core bench at tt).

### 4.5 Trim range off centre after extraction
The drawn outputs carry about 42 fF of wiring against the 15 fF that the schematic had estimated. With the extracted core at 1.2 V and 27 C, code 4 ran at 2.587 MHz at slow (1.0% above 2.56 MHz) and code 59 at 2.441 MHz at fast (4.7% below), both without mismatch, while the 40-sample range rows had shown a sigma near 0.46% at slow. Fix: the fixed MIM shrank from 24.78 to 24.33 um a side (about 33 fF), in the schematic and the layout script alike, which gave 2.648 MHz (+3.4%) and 2.479 MHz (-3.2%). These figures come from `signoff sim signoff/bluro.toml osc --corner slow,fast --at vdd=1.2 --at temp=27` on the extracted core.

### 4.6 Extracted transients run slower
Magic extracts the body of every rppd segment as a node of its own, with about 20 fF to the substrate and a few femtofarads to its neighbours, and signoff ties each such node to ground through 1e15 ohm. The core's 50 segments therefore add 50 floating nodes and most of its 738 capacitors. In one transient of code 4 at fast, run with ngspice alone on a loaded machine, the extracted core took 61 to 63 s of CPU against 44 s for the schematic, and 40 to 47 s once those nodes were removed from a copy of the netlist for the comparison. Fix: the spice option rshunt=1e12 gives every node a DC path, which brought the same run to 47 s and moved its frequency from 3.66355 to 3.66353 MHz. Before it was set, one duty run of the extracted core at the slow, 1.32 V, -20 C crossing stopped on a singular matrix at an rppd mid node, and with it the run completed. It lifts the trim leakage load at -20 C from 6e-7% to 1.1e-4%, against a limit of 0.2%. Both configurations carry it.

### 4.7 Power-down runs stopped on a too small timestep
With the extracted core, the enlow bench stopped on "Timestep too small ... trouble with node vdd" in one of its two runs in several variants of the deck: at tt in the CI run of commit 74043c6 (supply step, zero initial state), at slow in its stop-on-a-falling-edge run (1 us supply ramp) at 2.01783 us, and at tt without rshunt. Each time the ring was still starting, the accepted steps were 1.6 to 2 ns, and the next step fell at one time point to 2.5e-21 s, so no step size passed it. The other benches ran hundreds of extracted transients in that CI run and in the crossings run without it. At the failing time the kit flop, inverter and mux that stopped the macro held their states, and the deck without the flop ran through; the setting rshunt=1e15 ran through once and pivrel=1e-2, itl4, maxord=2, the trapezoidal method and the KLU solver did not cure it. The cause inside ngspice was not found. Fix: the bench stops the macro with ngspice's digital flop behind a threshold at half the rail, so nothing but the specified load sits on clk, and it starts from a supply ramp. Both runs then completed at tt, slow and fast, with a power-down current of 0.0928, 0.0158 and 0.9869 uA and a clk level of at most 0.00049% of vdd (`signoff sim signoff/bluro.toml enlow` at each corner).

## 5 Trim logic

### 5.1 A spoilt last window passed unflagged
The first FSM judged fail on the count of the window that chose the latched code. A 100 us clk stall in the final code's window read it about 22 counts low, so a code 19 counts fast was kept against its nearer neighbour with fail clear, and a lost reference edge in the neighbour's window did the same where the step was about 3.5%. Fix: the kept code is measured in one more window, and done and fail come from that count. The fsm bench cases stall_final and missing_neighbour failed on the first FSM and pass now, and a trim takes at most 298 reference periods (9.1 ms).

### 5.2 Flow core too full, and clock buffers over the fanout limit
On a 100 um core the FSM's cells filled 84% of the rows and detailed routing took about 8 minutes. With 100 um between clock buffers, the root buffer drove 16 leaf buffers against the Liberty fanout limit of 8. Fix: a 130 um core (about half full) and 50 um between clock buffers, which adds a level to the tree. `make flow` then routes with no violation in about 4.5 minutes.

## 6 Model

### 6.1 Trim bits do not add up
The first model, f = f0 (1 + kv dV)(1 + k1 dT + k2 dT^2) / (1 + sum b_i c_i), was fitted at each corner from code 0 and the six single-bit codes at 1.2 V and 27 C and from the trimmed code's runs at 1.08 and 1.32 V and at -20 and 85 C. Its model_error_pct ran from -0.26 to +0.78% at tt, -0.18 to +0.96% at slow and -0.42 to +0.66% at fast, against the specification's 0.4%. Development runs at 1.2 V and 27 C on eleven multi-bit codes showed that bit 5 loads the ring more when lower bits are on beside it. At tt the period at code 63 was longer than the single bits add up to by 0.83% of the code-0 period, and at code 48 by 0.44%, while code 31 was 0.10% shorter. The model therefore ran 0.52% fast at code 63 at tt. The law also had no supply-by-temperature term, and it was taken at the trimmed code alone.

### 6.2 Load curvature and a cross term
The second model divided by 1 + x + a x^2, where x = sum b_i c_i, each c_i solved 1 + c_i + a c_i^2 = f0 / f(2^i), and a came from code 62 at 1.2 V and 27 C. A factor 1 + kvt dV dT was fitted from a run of the trimmed code at 1.26 V and 85 C, on the hot edge where supply and temperature interact most at fast. The agreement became -0.26 to +0.32% at tt and -0.19 to +0.26% at fast. Slow still missed at code 63 (-0.41% at 1.08 V and 85 C, +0.46% at 1.32 V and -20 C), because the law of code 63 differs from that of the trimmed code 8. At slow and -20 C, code 63 moves 4.2% over 1.08 to 1.32 V and code 0 moves 4.9%.

### 6.3 Supply and temperature law linear in the switched load
The third model wrote the law as (1 + kv dV + kv2 dV^2)(1 + k1 dT + k2 dT^2)(1 + kvt dV dT + kvtt dV dT^2), with every coefficient k replaced by k + kx x. The law is fitted at code 0 and at code 62, each from runs at 1.08 and 1.32 V (27 C), at -20 and 85 C (1.2 V), at 1.26 V and 85 C, and at 1.14 V and -20 C, and the slopes kx come from the difference of the two laws over their loads. The agreement became -0.11 to +0.03% at tt, -0.06 to +0.03% at slow and -0.16 to +0.17% at fast. The x^2 term also paired the lower bits, however, so the model ran 0.24% slow at code 31 at tt and 0.27% at fast, and its step from 31 to 32 at fast fell to 0.28% in the linearity record, against 0.55% on transistors.

### 6.4 Bit-5 pairing term
Fix: the load is 1 + x + a5 b5 c5 (x - c5), so bit 5 counts for more beside the other bits and a code without bit 5 keeps the plain sum. Each c_i is f0 / f(2^i) - 1, and a5 is fitted from code 62. With the law of 6.3 the agreement is -0.07 to +0.03% at tt, -0.05 to +0.03% at slow and -0.15 to +0.13% at fast, and no model step falls outside 0.3 to 1.0%. The trim bench now runs 37 transients a corner, 1371 s of CPU at tt. The resistance of the bit-5 switch explains the sign of the pairing term but only about a quarter of its size by hand estimate, so the term is fitted rather than derived. The lower bits still add up to slightly less than their sum, and the model runs up to 0.24% slow at codes 7 and 15 at 1.2 V and 27 C, which are not check points. These figures come from development runs of the trim bench on the extracted core (`signoff sim` of the trim bench at each corner).

## 7 Simulation time

### 7.1 CI over its CPU budget
The clean-clone CI run of commit 4f3e540 took 98.6 minutes on 8 cores and 562.8 CPU minutes, while development runs shared the machine, against a budget of 180 CPU minutes, which a machine of 2 cores needs to finish within CI's 120 minutes. Every frequency run lasted 8 us whatever its code and corner, the duty cycle over mismatch ran 80 transients of its own, and the bit-5 fault reran the trim bench's 38 transients at every corner. The README gives where the time went. The fix keeps every row and every sample, and has five parts.
- A frequency run lasts thirteen periods of its code, estimated in bench/macro.spice from the code, the corner's rppd and MIM factors and the supply. The ring leaves its initial imbalance within two periods (at tt and code 4 the second period's amplitude is within 0.1% of the settled one), so ten settled periods remain. The cold mismatch runs end thirteen periods after 4.5 us, by when every sample had settled.
- duty_mismatch is a figure of the cold mismatch runs, which have the same codes, corner and conditions.
- The bit-5 fault is caught by the model's step from code 31 to 32 of a fit bench, which runs only the trim bench's first eight transients.
- The solver runs at reltol 1e-3 in place of 1e-4. One 6 us transient at tt and code 4 (ngspice alone on the osc bench's deck, on a machine loaded by a sign-off run) took 30.1 s of CPU against 43.2 s, and its frequency moved from 3.092272 to 3.092126 MHz (-0.005%).
- The trim bench runs its points one at a time, because signoff already runs one bench run on each core, and three at once overloaded the cores.

With the first four parts the clean-clone CI run of commit 440c36b took 36.3 minutes and 227.5 CPU minutes, still over the budget, while the run of commit 4f3e540 finished beside it. The maximum step of the macro transients then went from 2 to 3 ns. On a quiet machine at reltol 1e-3 it cut a 4.5 us run at code 4 from 17.1 to 13.3 s of CPU and a 6.9 us run at code 59 from 18.6 to 14.5 s, and moved their frequencies by -0.045% and -0.017%. A 5 ns step had cut 16% at reltol 1e-4 but moved the frequency by -0.19%, and 10 ns by -0.67%, so the step stays at 3 ns. reltol 2e-3 saved only 5% at code 59. With all five parts the clean-clone CI run of commit fd35eed took 29.4 minutes and 171.0 CPU minutes, and every row was met.

The shorter runs lift the frequency at the fast corner by up to 0.1%, because the period there still creeps up by about 0.12% over 8 us while the floating plates of the off trim switches settle. At fast, 1.2 V and 27 C, code 0 moved from 3.789250 to 3.792995 MHz (+0.099%) and code 32 from 2.955029 to 2.956774 MHz (+0.059%), so step_31_32 fell from 0.552 to 0.523% and step_0_1 rose from 0.895 to 0.902% (the steps bench at fast in the CI run of commit 4f3e540, and in a development run at reltol 1e-3 and 13 periods).

The table below lists the figures that moved by more than 0.05% of their value from the clean-clone CI run of commit 4f3e540 to that of commit fd35eed. Each range is the least and greatest over corners and samples. At slow the search ended at code 7 in place of 8, because the two codes lie almost equally far from 2.56 MHz, and the trim rows at slow moved with it. The duty over mismatch comes from the cold mismatch runs in the later run, and the hold slack moved with the start synchroniser, not with a cut. step_0_1 at slow now keeps only 0.02 points of margin to 1.0%. The 3 ns step alone moved it from 0.966 to 0.980%, because it slowed code 1 by 0.040% and code 0 by 0.026% (the steps bench at slow in the CI runs of commits 440c36b and fd35eed).

| Row | 4f3e540 | fd35eed |
|---|---|---|
| osc_swing | 100.13 to 100.33% | 100.79 to 102.06% |
| step_0_1 | 0.895 to 0.965% | 0.879 to 0.980% |
| step_31_32 | 0.552 to 0.669% | 0.550 to 0.667% |
| step_62_63 | 0.559 to 0.594% | 0.544 to 0.589% |
| search_error | -0.378 to +0.114% | -0.252 to +0.381% |
| trimmed_error | -0.378 to +0.095% | -0.303 to +0.575% |
| vt_error | -3.03 to +2.31% | -2.40 to +2.78% |
| drift (stretch) | -2.66 to +2.62% | -2.67 to +2.62% |
| model_agreement | -0.240 to +0.131% | -0.247 to +0.124% |
| range_code4, worst | 2.6052 MHz | 2.6037 MHz |
| startup_supply, worst | 2.7607 us | 2.7584 us |
| duty | 49.76 to 50.83% | 49.74 to 50.80% |
| supply_current | 18.97 to 19.14 uA | 18.95 to 19.07 uA |
| duty_mismatch | 46.23 to 52.87% | 46.21 to 52.88% |
| flow_hold_slack | 0.121 ns | 0.116 ns |


### 7.2 The bit-5 fault escaped the fit bench
In the CI run of commit 440c36b the bit-5 fault was not caught. With the bit-5 plate on vss its capacitor loads every code, so code 0 ran at about 2.46 MHz at tt against the estimate's 3.2 MHz. Its run ended after ten periods, the fit bench stopped on a ring that had not settled, and signoff counts a bench that fails to run as no catch. Fix: a trim or fit run that ends before its ring settles is run once more, fourteen of its measured periods long, and must settle then. In the CI run of commit fd35eed, 18 of the fault's 24 fit runs were repeated so, and the model's step from code 31 to 32 read -22.1 to -23.6% at the three corners.

## 8 Second cut of the ring and bias

### 8.1 Where the first cut's supply coefficient came from
The first cut's frequency rose with the rail by 0.17 per volt at typical and 0.20 per volt at slow. Before anything was changed, the share of each path was measured on the first cut's schematic macro (commit def3470) at code 0, in 6 us transients at reltol 1e-3, taking the frequency over the eight periods from the eighth rising crossing of the ring's output and the currents as averages over the same periods. Three cases were run at 1.08, 1.2 and 1.32 V:

- A, the whole macro on the rail.
- B, the bias block and the buffer on their own 1.2 V rail, the ring alone on the swept rail. This takes out the beta multiplier and its nbias copy.
- C, as B, with each tail replaced by an ideal current source at case A's 1.2 V value. This also takes out the tails.

The table below gives the fitted supply coefficient of each case, with the corner's own temperature.

| Figure | tt, 27 C | slow, -20 C |
|---|---|---|
| kv, case A, per volt | 0.173 | 0.204 |
| kv, case B, per volt | 0.090 | 0.103 |
| kv, case C, per volt | 0.007 | -0.002 |
| I_B with the ring removed, 1.08 / 1.2 / 1.32 V, uA | 1.306 / 1.349 / 1.386 | 0.970 / 1.007 / 1.040 |
| Tail current I_T, case A, 1.08 / 1.2 / 1.32 V, uA | 3.09 / 3.28 / 3.45 | 2.28 / 2.45 / 2.60 |
| Swing I_T R_L at 1.2 V, V | 0.263 | 0.216 |
| Tail drain, case A, 1.08 / 1.2 / 1.32 V, V | 0.723 / 0.827 / 0.931 | 0.678 / 0.782 / 0.886 |
| K device drain (pbias), 1.08 / 1.32 V, V | 0.682 / 0.919 | 0.627 / 0.864 |
| Unit device drain (ngate), 1.08 / 1.32 V, V | 0.169 / 0.171 | 0.236 / 0.238 |
| Frequency gain for +5% of I_T, case C at 1.2 V | +1.75% | +1.80% |

The frequency's log-sensitivity to the tail current is therefore 0.36 at typical and 0.37 at slow, not the 0.28 of note 2.6. The bias loop (case A less case B) carries 0.083 per volt at typical and 0.101 at slow, about half of kv. The tails (case B less case C) carry 0.083 and 0.105 per volt, the other half, since each tail's drain follows the rail at 0.43 V per volt. The ring's own supply path is under 0.01 per volt. The plan had expected up to 0.16 per volt from the bias loop and less from the tails, so the second cut treats both paths as equal.

### 8.2 The K cascode starved the start-up
The first draw of the second cut's bias did not start after en at slow. The bias bench read a settling time of 40 us, the length of the run, with the seed still high. The K cascode's gate takes its current from a copy of pbias, which carries nothing before the loop runs, so the injector could lift ngate but the K branch stayed cut. Fix: a second injector of the same size lifts the cascode's gate while the seed is armed. The bias then settled 1.64 and 2.29 us after the ramp and after en at slow (`signoff sim signoff/bluro.toml bias --corner slow --schematic`).

### 8.3 Power-down current over its limit
With three 8u/4u mirror units in each tail, the first draw's power-down current at fast, 85 C and 1.32 V read 1.094 uA against the project's 1 uA row (enlow bench on the schematic). An operating point with en low showed 103 nA in each tail stack, where the first cut's single unit leaked about 65 nA. Lengthening the cascode from 0.5 to 1 um moved the current only to 1.088 uA, because the tail itself sets the stack's leakage. Fix: every mirror unit on nbias went from 8u/4u to 8u/8u (the nbias diode, the tails, the buffer's tail and sink), which halves each unit's leakage and doubles its area against mismatch. The current then read 0.969 uA, and the saturation margins 66 mV at fast and 89 mV at slow (margin bench at 1.08 V, schematic).

### 8.4 Steps against the trim range
The second cut's first loads (a 13.8 fF unit, an NMOS gate capacitor and a 1.27 pF fixed capacitor) gave a step from code 0 to 1 of 1.003% at typical on the extracted core, over the specification's 1%, and the nominal trim range reached only 1.6% past 2.56 MHz at code 59 and fast process (steps and osc benches at 1.2 V and 27 C). A smaller unit brought the steps under 0.9% but left about 1.8% each side before mismatch, because the frequency's spread from slow to fast process was 1.374 at code 4. Runs with one corner library changed at a time gave that spread as 1.207 from the resistors, 1.145 from the capacitors and under 0.5% from the transistors. Fix: the NMOS gate capacitor became a PMOS of twice its area (gate on vss, source, drain and well on the output), with the fixed MIM reduced to match. Its capacitance falls at slow process where the MIM's rises, and the spread at code 4 fell to 1.302 on the schematic. A PMOS gate also leaks about a tenth of an NMOS one in power-down (12.5 against 119 nA for the first cut's size at fast, 85 C and 1.32 V), and the power-down current fell from 0.969 to 0.438 uA (enlow bench, schematic).

### 8.5 Frequency rising at fast and 85 C
With 80 kOhm loads and a W/L of 20 in the pairs, the trim bench at fast (schematic) read a vt_error of +5.62% at 1.08 V and 85 C, over the specification's 5%. The frequency at code 55 rose 1.2% from 27 to 60 C and another 3.0% from 60 to 85 C, while typical rose 1.2% and slow 0.7% from 27 to 85 C. The tail current rises 20% from 27 to 85 C with the beta multiplier's thermal voltage, and at fast and 85 C the swing grew until the pair's drain on the low side came within about 75 mV of its common source, so the pair entered its linear region. Fix: 64 kOhm loads and a W/L of 10 in the pairs, which lower the swing by a fifth and raise the pair's gate-source voltage. The rise from 27 to 85 C at fast fell to 0.5% (schematic macro at code 55 and 1.2 V), and the capacitors were scaled up by 14% to bring the frequency back.

### 8.6 Frequency measured on the ring
The clk edges take about a nanosecond and fall between solver steps of up to 3 ns, so the periods read from clk scattered by about 0.4 ns at reltol 1e-3. At typical this moved the step from code 0 to 1 by up to 0.05 points between runs. The frequency is now taken at the rising zero crossings of the ring's differential output, which clk follows one for one and whose periods scatter by about 0.02 ns.

### 8.7 The trim plates settle over microseconds
In a 12 us run of the extracted core with the first loads of 8.4, at typical and code 0, the period grew from 309.2 to 311.3 ns with a time constant of about 1.5 us, and code 63 did not move. The plates of the off trim switches start from the operating point at 0 V, swing below vss with the output, and the off switch conducts on each negative swing until the plate has moved up. The ring now starts from outputs 0.23 and 0.33 V below the rail, near its running level, which cut the drift over 8 us from 0.7% to 0.4% (schematic macro at typical and code 0). A frequency run of 13 periods therefore reads up to about 0.3% above the settled frequency at low codes, in the trim bench and in the steps and range benches alike. The steps are hardly moved, since code 0 and code 1 drift together. With the first loads of 8.4 the step from code 0 to 1 on the extracted core at typical read 0.986% after 13 periods and 0.964% after 38. The trim bench now starts the off plates at their running level (11.1), and the other benches still read their 13 periods from plates at 0 V.

### 8.8 CI over its CPU budget again
The clean-clone CI run of commit a586ad0 met every row but took 215.6 CPU minutes and 37.5 minutes on 8 cores, over the budget of 180. A transient of the second cut costs about 30% more CPU per simulated microsecond than one of the first cut (3.2 against 2.5 s in the CI runs of commits a586ad0 and fd35eed). The last eight minutes of that run shared the machine with a crossings run.

The first set of cuts, in the clean-clone CI run of commit 73ceb7c (163.9 CPU minutes, 24.7 minutes), left four errors:

- One range sample at slow gave no frequency at code 59 from a twelve-period run. clk's first edge came 0.43 us into the run, so the ten judged periods held the ring's first period, whose swing was 3.7% larger.
- One cold mismatch sample stopped at 2.85 us with a timestep too small, at a 4 ns maximum step.
- The start-up runs, cut to 30 us, ended 29.0 us after their event, and the arrival rule needs 30 us after it.
- The bit-5 fault's layout build failed, because it ran beside the other layout fault and the kit's PCell library writes a fixed file name in the temporary folder as it loads.

The cuts that stand keep every row and sample:

- The solver takes trtol 14 in place of 7, except in the cold mismatch runs. At typical the step from code 0 to 1 read 0.8174% against 0.8176%, and a cold sample took 41.1 s of CPU against 54.3 s. In the clean-clone CI run of commit 85c1740, however, cold sample 1 stopped at 2.84 us on a timestep too small at trtol 14, and it ran through at trtol 7, so the cold runs keep 7.
- The maximum step stays 3 ns. A 4 ns step saved 13% but moved that step to 0.881%, where a 1 ns step at reltol 1e-4 gives 0.780%, and the model's agreement at code 15 fell to -0.37% in the clean-clone CI run of commit 2e608a0.
- The cold mismatch runs end thirteen periods after 3.6 us in place of 4.5 us. Their slowest sample was within 1% of its final swing by 4.28 us.
- The start-up runs last 33 us in place of 34 us. The event of the en case comes 2.0 us into the run and the arrival rule needs 30 us after it, which 32 us runs missed by 5 ns in the clean-clone CI run of commit 2e608a0.
- The bit-5 fault is caught by the drawn core's step bench, two runs a corner, in place of the eight-run fit bench, and model_step_31_32 is taken from the trim bench, so the fit bench is gone. The core bench runs sixteen periods of its code, because with the fault code 31 loads the ring like code 63 and a thirteen-period run did not settle. With the fault it read -19.5% at typical. `make layout` gives the PCell library a temporary folder inside the tree.

## 9 Standby and power-down

### 9.1 Power-down current held up by the ring's loads
With en low the six outputs sat at vdd through their loads, so the PMOS gate capacitors tunnelled and the tails' drains leaked, and the power-down current read 0.456 uA at fast, 85 C and 1.32 V (clean-clone CI run of commit 060a122). Fix: a PMOS header, 24u/0.3u in four fingers, feeds the loads from vdd, and with en low the buffer's en inverter opens it while a small NMOS pulls the rail to vss, so the outputs and the tail drains fall within a few R_L C_L. A 0.3 um header leaks about an eighth of a minimum-length one at fast and 85 C for about twice its on resistance (2.5 against 4.7 kOhm um at slow and -20 C). The power-down current then read 42.3 nA at fast and 1.8 nA at typical (enlow bench, extracted core, clean-clone CI run of commit 776ef3a). The header drops 3.4 mV at slow, 1.08 V and -20 C and 4.0 mV at typical, averaged over a running schematic macro at code 0 in development runs, and leaks 9.9 nA when off at fast, 85 C and 1.32 V (operating point of the header alone). Start-up after en at slow came 1.44 us after en rose, against 2.11 us without the header, because the ring's outputs start from vss and leave it unbalanced.

### 9.2 Stop latch and standby logic stopped ngspice
A first stop latch in the buffer (a pass-gate latch open while the ring's phase was low, with a time-out and mode gates for en and stby) and a wake pulse in the bias stopped from a third to all of the macro transients at typical on "timestep too small" at the project's solver settings (gear, reltol 1e-3, trtol 14, 3 ns maximum step). The runs were a 20 us sequence of en rising, running, a standby and a wake, up to 16 copies with en shifted by 7.1 ns each. The buffer alone with sine inputs showed the same failures, and so did the old buffer with a chain of minimum inverters hung on its clock phase: 1 failure in 32 runs with four inverters, 7 with eight and 16 with twelve. None of these stopped the failures: the kit's standard cells for the gates, wider gates, decoupling on vdd, KLU, trap integration, maxord 1, itl4 50, rshunt from 1e7 to 1e12, gmin 1e-10, reltol 1e-4 alone, and looser or tighter abstol, vntol and chgtol.

Cause: with ngspice's debug output on, every failing run reported the node vdd as NaN before the step shrank to nothing. The accepted step before each failure was 2 to 3 ns long and held a whole chain of fast gates in the middle of their edges at once, the next Newton iteration diverged, and ngspice's OSDI interface starts the retry from the last iterate rather than from the last accepted point, so every retry began from the diverged values. In a development copy of the kit's model card, switching off the PSP gate current (swigate 0) cut the twelve-inverter chain from 16 failures in 32 to 1, which points at the gate current's evaluation at the diverged voltages. The kit itself is used unchanged. chgtol 1e-17 with reltol 1e-4 or trtol 7 also ran 32 of 32, at 3.5 to 5.6 times the CPU time, and still lost 1 macro run in 16.

Fix: every gate that switches only at a change of mode has 2 um gates, which give edges of a few ns. The twelve-inverter chain with 2 um gates ran 32 of 32 (0.5 um gates with 50 fF on each node did as well, 1 um gates without the load lost 11). A first version of the latch and wake logic in 2 um gates ran the macro sequence 48 of 48 times in three sets shifted by 0, 1.7 and 3.3 ns, at the old CPU time, and the final circuit (with 9.3 and 9.4) ran the same 48 of 48. The clock path (the ring's phase inverter and the output nor) keeps its 0.13 um gates, as before. These were development runs on the schematic macro at typical.

### 9.3 Stop through the latch's keeper cut a high phase
With the latch cleared by an NMOS stack on run, held rose only through its weak keeper, tens of ns after the stop request was taken. In one run of the development sequence stby rose 64 ns before a rising edge of the ring's phase, and held cut the high phase that followed to 9.5 ns. Fix: the clear stack is a PMOS stack on held itself, through a small PMOS on the starved inverter's output, so held rises only while the phase is low and within a few ns. The set stack acts on held as well, and run is an ordinary inverter of held.

### 9.4 First high phase after a supply ramp
With ready given by the seed's release and the wake delay, the first high phase after a 1 us supply ramp at typical and code 0 was 118 ns, 36.6% of the period (phases bench, development run at typical). The ramp had run the wake delay long before the seed let go, so held was set in the ring's first low phase after the seed, whose next high phase is short. Fix: the wake delay starts only once the seed is released, so kick holds the ring 0.3 us past the seed and the ring starts from kick's release, as it does on a wake from standby, where the first phases were whole.

### 9.5 Control gates lift the power-down current
With the control gates of 9.2 the power-down current at fast, 85 C and 1.32 V read 161 nA, against the project's row of 100 nA (enlow bench, schematic macro, development run). An operating point with a source on every device's supply terminal showed where it went: an NMOS with its gate high tunnels about 24 nA per um2 of gate, and every NMOS that is off with its drain high leaks about 4.7 nA through its gate-drain overlap, whatever its length, so each of the twenty or so gates adds 5 to 15 nA. Three attempts were recorded, all development runs at fast:

1. Thin-oxide gates, NMOS 0.3u/2u and PMOS 0.6u/2u: 161 nA.
2. NMOS cut to 0.15u/2u: 131 nA, since each gate keeps its overlap leakage. One of 48 macro sequences then stopped on a too small timestep.
3. Thick-oxide sg13_hv gates of the same lengths, whose off NMOS leaks 7.5 pA and whose gates do not tunnel: 39.4 nA. But the operating point of every deck that starts the ring with en high then ended in NaN at vdd after gmin, source and transient stepping, at several codes at typical and at slow (trim bench). KLU in place of Sparse 1.3 solved some of them, KLU with rshunt 1e11 failed more, and nodesets on the latch and every control node did not help.

The first design is kept, since its operating points and transients ran in every development run. The row enlow_current stands in signoff/pending with these records, and the power-down current at fast is that of the clean-clone CI run in the datasheet. A stop of the control gates' own supply in power-down, or fewer gates, are the ways left open.

### 9.6 Cold start at slow stopped again
With the stop latch and the wake logic in, two of the 40 cold mismatch runs at slow, 1.08 V and -20 C (samples 10 and 39) stopped on "timestep too small" at 2.84 and 2.90 us, as the seed let go after the supply ramp, at the trtol of 7 that those runs had kept since a first cut lost one or two samples at 14 (clean-clone CI run of commit 5d132d4). Those two samples ran through at trtol 4, at a 2 ns or a 1.5 ns maximum step, and trtol 4 ran all 40 samples through (development runs from that CI run's decks). Fix: the cold mismatch runs take trtol 4, which costs about a third more CPU time in those runs.

## 10 Bias and buffer drawn

### 10.1 Shorted dummy transistors stopped the operating point
The first drawings of the bias and the buffer ended each matched row in dummy transistors with gate, source, drain and bulk on vss or on vdd, and Magic extracted each as such a device. With the extracted bias in the macro, the operating point of the osc deck at slow (with its ring outputs set by .ic) no longer converged by dynamic gmin stepping. True gmin stepping failed as well, and source stepping completed it after about 1,600 more Newton iterations a run, so a run took 11,714 iterations in place of 8,991 for the same transient and 30.2 s of CPU time in place of 19.5 s (median of three development runs each). In a development run of every row of signoff/bluro.toml, 70 of the 80 range mismatch runs and 39 of the 123 trim runs needed source stepping. In the buffer's duty deck at slow and code 63 every stepping failed and the run stopped ("Transient op failed"). Removing only the shorted transistors from the extracted netlist let dynamic gmin stepping converge in all three decks. Setting their junction areas to zero did not, nor did removing any one of them alone, and nodesets on the seed and stop latches did not help. Fix: the dummies are drawn as gate poly over field oxide beside the end fingers, so no device is extracted, and the bias's rows and the buffer's pair and mirror keep their poly pattern at the ends. This removed the stopped run but not the knife edge. With the new buffer the duty deck's operating points at typical and slow still converged only by source stepping, which put the stop latch in its other valid state at the start (clk high at 0 s), while the old netlist without the four transistors converged by dynamic gmin stepping, and either change alone to the new netlist's junction areas or device order did not (development runs). The operating point of a deck that sets only the ring's outputs has several valid states of the latches and the bias loop, so how ngspice reaches it, and in how many iterations, follows small changes of the netlist. Every row is judged on its own run, and the CPU time of a CI run includes the source stepping that its decks took.

### 10.2 A clock edge stopped the extracted macro at typical
With all three blocks extracted, the osc deck at typical stopped at code 59 on "timestep too small" 71 ns into the run, with vdd NaN. In the last accepted 3 ns step starve was falling and ringb rising through its 0.13 um inverter, and the next step held ringb, the output nor, the kit's buf_4 and its unloaded output in their edges at once, the hazard of 9.2. The same deck with the ring's initial offset shifted in 64 steps of 0.41 mV stopped only unshifted, and with the schematic buffer none of 24 shifted decks stopped. In the development run of every row it was the only one of about 470 transients to stop. Fix: bench/macro.spice loads the buf_4 output with 50 fF of clock net, so its edge is that of a loaded clock buffer and no longer the fastest in the deck. The deck then ran, and so did 32 of 32 shifted decks. This makes such a stop rarer but cannot rule it out, and a stopped run fails its row in CI.

### 10.3 Clock-path wiring raised the duty cycle
The first drawing of the buffer put the latch transistors on starve and ringb (xpclr_r and xnset_r) in the upper row, so starve carried 12.9 fF of wiring and ringb 11.4 fF, and the duty cycle with the extracted buffer read 51.85 to 54.09% over codes 0 and 63 and the three corners, against 49.8 to 50.6% with the schematic buffer (development runs of bench/buffer_duty.sp). Fix: both transistors sit beside the clock gates, which cut the two wires to 5.5 and 4.3 fF and the duty cycle to 50.45 to 51.46% in the same runs.

### 10.4 Time of a macro transient with the blocks extracted
The osc bench at typical (codes 4 and 59) took 27.95 s of CPU time with only the core extracted, 23.3 s with the bias extracted as well and 24.95 s with all three blocks extracted, each the median of three development runs of the final drawings. With only the core extracted both operating points needed source stepping, which cost the difference, and with the drawn bias they converged by dynamic gmin stepping (10.1). Before the dummies were drawn as poly, the same bench at slow took 19.5, 30.2 and 33.8 s, and there the extracted bias was the case that needed source stepping.

### 10.5 The latches slowed the operating point
Drawing the dummies as poly left the operating point on its knife edge (10.1). In the clean-clone CI run of commit 664ed16, 40 of the 80 range mismatch runs and 54 of the 117 trim runs reached their operating points only by source stepping, which took about 3,000 more Newton iterations a run (12,260 in place of 8,945 in one sample at fast). That run took 177.9 CPU minutes, just within the bound. The decks set only the ring's outputs, and the stop latch and the seed latch each have two valid states there. Setting the stop latch's node held in its run state alone let one such sample converge by dynamic gmin stepping, but not the osc deck at fast. Setting both held (0 V) and the seed latch's node run (vdd) let every deck tried converge by dynamic gmin stepping: the osc deck at the three corners, the buffer's duty deck at the three corners and the core's step deck at slow (development runs). Three samples reached through a fixed gmin ladder in place of source stepping gave the same frequencies to six digits, so the path to the operating point does not move the figures. Fix: every deck that starts the ring from .ic also sets held and run in their run states, which is the state of a running macro, and the two nets are labelled on Metal2 in the drawn buffer and bias so that a layout fault can still set them.

In the same CI run of commit 664ed16 the planted latch fault went uncaught (whole_phase_typ 48.6% at typical), because it patched only the buffer's schematic while the benches simulated the extracted buffer. Fix: the patch also moves the latch transistor's gate in layout/bluro_buffer.py, its entry rebuilds with `make layout`, and the drawn fault matched its schematic in LVS and read 2.06% in a development run before the CI run of commit d77a641 caught it the same way.

### 10.6 Rows on three extracted blocks
Every row of signoff/bluro.toml now runs with the bias, core and buffer extracted. The table below lists each row that moved by more than 0.05% of its value at some corner, code or sample, from the clean-clone CI run of commit ecd9728 (core extracted, bias and buffer as schematics) to that of commit d77a641 (all three extracted). Each range is the least and greatest over corners, codes and samples, in the row's unit, and the last column is the largest move of one figure. The frequencies fell by 0.1 to 0.3%, so the trim search ended one code lower at slow (7 in place of 8) and at fast (52 in place of 53), and the rows near zero (search_error, trimmed_error, vt_error, drift, model_agreement) moved by more than their own size while staying well inside their limits. The duty cycle rose by about 0.8 points with the drawn buffer's wiring (10.3), and duty_mismatch's widest sample with it. The start-up and wake times moved with the drawn blocks, and the share of each was not isolated. The bias bench alone (development runs) started from en 0.1 to 0.23 us later with the first drawing of the bias, whose run node carried 17 fF of wiring beside xc_run's 75 fF. Rows not listed (buffer_high, cold_oscillates, stage_gain, trim_leakage, bias_headroom and the logic and flow rows) moved by less.

| Row | ecd9728 | d77a641 | Largest move (%) |
|---|---|---|---:|
| osc_typ_code4 | 3.001 to 3.001 | 2.994 to 2.994 | 0.21 |
| osc_typ_code59 | 2.109 to 2.109 | 2.106 to 2.106 | 0.15 |
| osc_swing | 101.2 to 102.5 | 101.3 to 101.6 | 0.90 |
| step_0_1 | 0.7199 to 0.8526 | 0.7158 to 0.8646 | 1.41 |
| step_31_32 | 0.7045 to 0.7742 | 0.7043 to 0.7738 | 0.09 |
| step_62_63 | 0.494 to 0.5414 | 0.4936 to 0.5408 | 0.17 |
| search_error | -0.3722 to -0.1293 | -0.3117 to 0.2234 | 160.01 |
| trimmed_error | -0.3722 to -0.1606 | -0.3386 to 0.2454 | 165.92 |
| vt_error | -0.76 to 0.54 | -0.7063 to 0.9261 | 2562.24 |
| drift | -0.3892 to 0.8131 | -0.3903 to 0.8279 | 44.48 |
| model_agreement | -0.1098 to 0.08587 | -0.1075 to 0.06435 | 882.87 |
| range_code4 | 2.599 to 3.482 | 2.599 to 3.482 | 2.06 |
| range_code59 | 1.799 to 2.492 | 1.799 to 2.494 | 1.77 |
| startup_supply | 1.119 to 2.907 | 1.173 to 2.835 | 17.79 |
| startup_enable | 0.7908 to 2.237 | 0.9659 to 2.184 | 58.54 |
| bias_start | 0.82 to 2.291 | 0.8954 to 2.25 | 18.27 |
| duty | 49.73 to 50.75 | 50.46 to 51.59 | 2.46 |
| supply_current | 28.84 to 28.97 | 28.91 to 29.05 | 0.25 |
| jitter | 80.17 to 128.8 | 80.53 to 129.4 | 0.59 |
| buffer_low | 2.891e-05 to 0.007289 | 2.512e-05 to 0.007152 | 13.11 |
| buffer_pair_vds | 0.2876 to 0.3761 | 0.2942 to 0.3748 | 2.29 |
| duty_mismatch | 48.47 to 51.46 | 48.46 to 53.08 | 7.14 |
| supply_coefficient_code0 | 0.02206 to 0.0339 | 0.02182 to 0.03364 | 1.08 |
| supply_coefficient_code62 | 0.01303 to 0.02719 | 0.01302 to 0.02725 | 0.27 |
| saturation_margin | 67.5 to 147.7 | 67.5 to 147.7 | 0.06 |
| model_step_31_32 | 0.6085 to 0.8372 | 0.6217 to 0.8102 | 3.23 |
| enlow_clk | 9.542e-07 to 0.0001288 | 7.647e-07 to 0.0001283 | 20.23 |
| enlow_current | 0.001172 to 0.1614 | 0.001215 to 0.1615 | 3.79 |
| standby_current | 2.316 to 4.605 | 2.296 to 4.594 | 0.86 |
| standby_current_typ | 3.016 to 3.031 | 3.034 to 3.052 | 0.71 |
| wake_standby | 0.3422 to 0.7567 | 0.3793 to 0.6182 | 46.73 |
| whole_phase | 46.47 to 49.67 | 47.53 to 49.03 | 5.50 |

### 10.7 Cascodes out of the substrate ties' reach
Each stage's cascode sits over its tail, and the core's substrate ties were all on the vss line under the tails, 23.6 um below the top of each cascode. A KLayout check of LU.b part by part (each part of N+Activ outside NWell within 20 um of a substrate tie) flagged the three cascodes of commit d924b86 at x = 84.81, 110.85 and 136.89 um, y = 18.6 um. The kit's main deck, which signoff's drc runs, holds LU.b to whole active shapes and passed them, since each cascode's active reaches within 20 um of a tie at its foot. Fix: a substrate tie beside each cascode, 1.5 um right of it at its mid-height, strapped in Metal3 down to the vss line. `make latchup` (tests/latchup.py, run on every drawn block by the own tests) holds each part of each block's active to LU.a and LU.b, and the planted fault core_cascode_tie, the core without these ties, is caught by it with three LU.b markers.

## 11 Model view

### 11.1 Recorded model sets above the drawn macro
The parameter sets in tests/cases, which the datasheet delivers as the model view, were recorded from the trim bench of the clean-clone CI run of commit e01235a, when the bias and buffer were still schematics, and were not compared with transistors after that. Drawing the two blocks lowered the frequency by 0.1 to 0.3% (10.6). The trim bench's runs also started the off trim plates from the operating point at 0 V and read high at low codes while the plates pumped up (8.7). In 30 us development runs of code 0 on the extracted macro started that way, the frequency fell from 3.08747 MHz between 2.5 and 4.5 us to 3.08492 MHz between 14 and 30 us at typical, and from 3.57157 to 3.56527 MHz at fast, 1.32 V and 85 C. The row model_agreement saw neither offset, because it compares the bench's fit only with other runs of the same bench, which share both. Fix: every frequency run of the trim bench starts each off plate at the outputs' level, vdd - 0.28 V, and takes the plate nets from the netlist. The same development runs then read 3.08450 MHz at typical and 3.56532 MHz at fast from 2.5 us on, within 0.002% in every later window, and plates started at vdd/2 moved typical by 0.003%. A new row, delivered_model_agreement, compares the corner's recorded set with every transistor run of the trim bench. On commit ac10793, which has the settled start, it missed with the old sets: 15 of 117 values lay outside 0.4%, up to +0.584% at fast, and code 0 read +0.353% at typical (1.2 V, 27 C), +0.174% at slow (1.08 V, -20 C) and +0.566% at fast (1.32 V, 85 C). The sets that the same run fitted are now recorded in tests/cases and meet it at -0.118 to +0.069%.

The first version of the settled start named all 36 plate nets in a fixed list. Under the planted bit-5 fault the extracted core has no bit-5 plate nets, ngspice stopped on the .ic of a missing net, and the fault's fit bench ended in an error instead of a figure (development run), so the plate nets are now read from the netlist.

The settled sets moved the typical trim from code 27 to 26, where the model runs 0.28% above 2.56 MHz and code 27 0.36% below it. The fsm bench's reset case, which requires the reset code to be a trim of the typical set, then failed, so the trim FSM's reset code is now 26.
