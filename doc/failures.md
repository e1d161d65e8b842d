# BLURO design failures

Each note gives a failure met while designing, its cause and its fix. The figures come from development runs of the block and macro benches on the schematic (`signoff sim` at the corner named), except where a note names a whole sign-off run.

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
A 12 us transient of the whole macro took about 20 s of CPU at typical with a 2 ns maximum step, and a 5 ns step moved the frequency by 0.09%. Fix: the ring settles within 1.5 us of its initial imbalance, so the frequency benches run 8 us, which leaves ten whole periods at the lowest frequency.

### 2.6 Trim range lost to mismatch and an off-centre design
In the first whole sign-off run, code 4 at slow fell to 2.550 MHz in one of 40 mismatch samples (mean 2.601 MHz, sigma 1.09%), while code 59 at fast kept 4.0% of margin on average. The spread came mostly from the 4u/2u mirror units. Their current mismatch, about 3% by hand estimate, moves each stage's swing, to which the frequency responds with a log-sensitivity near 0.28, and enlarging them halved the spread in 10-sample runs. Fix: the mirror unit became 8u/4u (four times the area, the same W/L), which cut the sigma to about 0.46% at slow in those runs, and the fixed MIM shrank by 35 fF per output to centre the range between slow and fast. The 4 um length exceeds the plan's 1 to 2 um for tail devices. nbias then carries an estimated 1.7 pF of gate (hand figure from the gate areas), and bias_start stays under 2 us in the sign-off run.

## 3 Buffer

### 3.1 Duty cycle margin under mismatch
With ten fixed-seed mismatch samples the buffer's rise and fall delays differed by up to 13.3 ns at slow, beyond the 10 ns planned, and the duty cycle spread with a sigma near 1.2% about 48.7% at slow. Not fixed in this cut: the duty row is met at every corner without mismatch, and a larger pair and mirror would trade headroom and delay for it.

### 3.2 Power-down current close to its limit at fast
With en low at fast, 85 C and 1.32 V the macro draws 0.99 uA against the 1 uA limit of its own enlow_current row. An operating point of the macro at fast with en low put 0.68 uA in gate tunnelling through the six output gate capacitors (113 nA each) and 0.27 uA in the four mirror copies on nbias (68 nA each). The gate current also flows while the ring runs, set by each output's common level, which the trim code does not move. Not fixed in this cut: a gate capacitor of thicker oxide, or a series switch on en under each tail, would remove most of it.
