=====================================
BLURO design review findings
=====================================

1 Plan review
=============

The plan was reviewed by reading before any circuit was designed. The table
below lists each finding with its failing case, its severity, the fix taken
into the design and the run that covers it. Runs named as rows are judged by
``signoff run signoff/bluro.toml``, and the figures quoted in sections 1 and 2
come from its CI run of commit d44a87b on the schematic. Section 3 names its
own runs, which use the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The mirror-loaded pair can pull its output only to its tail node, about
       0.75 V at fast, 85 C and 1.32 V, which is above a plain inverter's
       threshold, so clk sticks.
     - Serious
     - The pair drives a current-starved inverter whose trip point is
       vdd - V_SG,p and whose output swings rail to rail.
     - Rows buffer_low and buffer_high (bench buffer_dc) at every corner; duty
       at code 0 and fast.
   * - R2
     - With the degenerated device's bulk on vss the loop sets
       I_B R_B = V_T ln K without the slope factor, and R_L/R_B of 2.8 gives a
       stage gain near 2, so a three-stage ring may not oscillate.
     - Serious
     - The swing is set by I_T R_L against I_B R_B. As built, the pair runs at
       half of I_B, drain-induced barrier lowering lifts its effective ratio,
       and R_B is about 56 kOhm, which gives a stage gain of 3.1 to 3.3.
     - Row stage_gain (bench gain) at every corner; startup_supply at slow,
       code 63.
   * - R3
     - A balanced ring starts only from noise; at code 63, slow and -20 C growth
       from a microvolt takes about 7 us, which misses 10 us after the bias.
     - Serious
     - The bias start-up drives a seed that unbalances one stage until the loop
       runs, so the ring leaves a known state after every ramp and en edge.
     - Rows startup_supply and startup_enable at codes 0 and 63; the make
       target ``startup-reltol`` compares start-up times at reltol 1e-3 and
       1e-5.
   * - R4
     - A clk that goes high once and stays, or a decaying ring started from an
       initial condition, passes a figure that looks only at clk levels.
     - Serious
     - Arrival needs 20 consecutive periods within 5% of the settled period
       reaching 10% and 90% of vdd to the end of a run of 30 us or more; a run
       from an initial condition counts only with a settled, non-falling ring
       amplitude.
     - Tests arrival-step-and-hold, oscillating-decaying and post-frequency-dying
       in tests/.
   * - R5
     - The kit moves junction capacitance with the MIM and gate oxide against
       it, and the rppd width delta lies outside every corner, so a load made
       mostly of MIM and junction loses the trim range.
     - Serious
     - A unit near 0.91% of the code-0 load, a non-MIM share near 0.33 made
       mostly of an NMOS gate capacitor, 2 um wide resistors. The unit is
       13.04 fF rather than 9.3 fF, because the stage delay is about
       0.46 R_L C_L and the loads were scaled to keep 2.56 MHz near code 27.
     - Rows range_code4 and range_code59 (bench mc_range, 40 samples at slow
       and fast).
   * - R6
     - Off-switch leakage loads each output in proportion to the code's off
       bits, so the temperature law depends on the code.
     - Serious
     - Minimum-length switches sized for R_on C near 1% of R_L C_L, leakage load
       G R_L under 0.2% at fast and 85 C.
     - Row trim_leakage (bench leak); model_agreement at codes 0 and 63 once the
       model exists.
   * - R7
     - A 10 um PMOS mirror in the buffer puts picofarads on its gate and cannot
       follow a 3.8 MHz clock.
     - Serious
     - Mirror length at most 1 um, headroom from sizing the pair.
     - Row duty at code 0 and fast; row buffer_pair_vds at slow.
   * - R8
     - A spoilt first window or a missing reference ends the trim with a wrong
       code and no flag.
     - Serious
     - FAIL unless the latched code's count lies within 2500 +/- 15; FAIL and
       DONE after 256 clk cycles without a reference edge. The reset rule
       given here first was replaced by M3's (section 4).
     - fsm bench cases missing_edge, clk_stall, no_reference and the four
       cases 15 and 16 counts from 2500 (rows fsm_failures and
       fsm_reset_unknowns).
   * - R9
     - Bias devices 10 um long put about 100 pF on nbias, which charges too
       slowly for the start-up budget.
     - Moderate
     - Bias devices 2 um long; the stack margin is simulated. The mirror unit
       on nbias is 8u/4u, because its mismatch set most of the frequency
       spread. It loads nbias with an estimated 1.7 pF, and bias_start stays
       under 2 us.
     - Rows bias_start and bias_headroom (bench bias) at every corner.
   * - R10
     - An unsigned step passes a code that runs faster than its lower neighbour.
     - Minor
     - The step is signed, (f(c) - f(c+1)) / f(c).
     - Tests step-sign and post-steps in tests/.

2 Second review
===============

A second reading of the plan found the two cases below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With en low, nbias at vss turns off the starved inverter's sink and the
       input switch turns off its PMOS, so its output floats; clk can stay high
       and the next inverter can draw through-current.
     - Serious
     - An NMOS that is on while en is low pulls the starved inverter's output to
       vss.
     - Rows enlow_clk and enlow_current (bench enlow), after stopping on a
       rising and on a falling clk edge, at every corner.
   * - S2
     - The trimmed code lives only in the FSM's flip-flops and reset clears it,
       so after a reset in the field the clock runs at code 0, about 25% fast,
       with no reference to search again.
     - Serious
     - The trim logic gets a stored-code input and a load control that set the
       code register after reset without a reference, and the datasheet's trim
       procedure saves the code in the microcontroller's non-volatile memory.
     - fsm bench cases load_good (a stored word loaded after reset without a
       reference), load_erased and load_zeros.

3 Review of the first circuit and the drawn core
================================================

The review of the first circuit raised the cases V1 to V4 and M1 below, and
the crossings run (``make crossings``, runs/crossings.txt) and the extracted
core's runs raised the last two. Every figure here comes from a run with the
core extracted from its layout and the bias and buffer as schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - Three decks included the standard-cell SPICE by an absolute path and
       CI fell back to a fixed kit folder, so the project ran only where the
       kit sat in that folder.
     - Minor
     - The decks take the kit cells that signoff supplies, the trim bench
       includes them through PDK_ROOT, and .ci/run stops with a message when
       PDK_ROOT is unset.
     - A development run of bench buffer_dc at tt with PDK_ROOT set to a link
       to the kit in another folder took every model and cell from there. It
       is not repeated in CI, which sees one kit folder.
   * - V2
     - Ten mismatch samples at slow gave a duty spread near 1.2% sigma about
       48.7%, so 40 samples were likely to leave 45 to 55%.
     - Serious
     - The buffer was centred: a 4u/0.5u pull-up at a quarter of I_B with a
       2u/4u sink, a 16u/1u mirror and a 1.6u/2.4u pair (Design failures,
       3.1). Its 40 samples at slow ran from 46.2 to 52.9% with a sigma of
       1.40% in a development run.
     - Row duty_mismatch in every CI run, a figure of the cold mismatch runs
       of bench mc_cold (codes 0 and 63, 40 samples at slow, 1.08 V, -20 C).
   * - V3
     - With en low at fast, 85 C and 1.32 V the macro draws 0.99 uA, 0.68 uA
       of it as gate tunnelling in the six output gate capacitors.
     - Moderate
     - None in this cut. Measured again on the extracted core: 0.9869 uA at
       fast against the 1 uA of the project's own row.
     - Row enlow_current (bench enlow) at every corner in every CI run.
   * - V4
     - The jitter estimate is 226 ps at slow against 150 ps, mostly from white
       noise above 1 MHz.
     - Stretch
     - None; not worked on in this cut.
     - Row jitter, printed by every CI run and gating nothing.
   * - M1
     - Once the core's layout key is set, a patch to the core's SPICE leaves
       the GDS and so the simulated core unchanged, and a fault planted there
       is no longer caught.
     - Serious
     - The layout fault patches the layout script (one load segment shorted
       by its metal) and its entry rebuilds the GDS with ``make layout``;
       signoff catches it by LVS. The trim-bit fault that must move a model
       figure patches the schematic and the layout script alike and comes
       with the model.
     - The [[fault]] entries of both configurations in every CI run. The
       trim-bit fault is caught by the model's step from code 31 to 32 (row
       model_step_31_32, bench fit) at every corner.
   * - X1
     - A duty run of the extracted core at the slow, 1.32 V, -20 C crossing
       stopped on a singular matrix at the mid node of an rppd segment.
     - Moderate
     - The spice option rshunt=1e12 gives every node a DC path (Design
       failures, 4.6); both configurations carry it.
     - ``make crossings``, whose recorded run met every row at every crossing.
   * - X2
     - With the extracted core, one in a few runs of bench enlow stopped on a
       too small timestep while the ring was starting, with the kit's flop,
       inverter and mux on clk. Its cause inside ngspice was not found.
     - Moderate
     - The bench stops the macro with ngspice's digital flop behind a
       threshold at half the rail (Design failures, 4.7).
     - Rows enlow_clk and enlow_current at tt, slow and fast in every CI run.

4 Review of the trim logic and the model
========================================

The changed plan for the trim FSM, the model bench and the planted faults
raised the cases M2 to M4 below, and building them raised the cases after
those. The fsm and flow figures come from ``signoff sim signoff/bluro.toml
fsm flow`` on the committed logic, and the trim figures from the trim bench
on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M2
     - If the trim bench took the corner's supply and temperature, slow would
       be trimmed at 1.08 V and -20 C and miss the 1.2 V, 27 C rows; if the
       rows carried their own conditions, the chain would run once a
       condition.
     - Moderate
     - The bench takes only the process and passive corners and sets every
       supply and temperature itself, so its five rows share one run per
       corner.
     - Bench trim at every corner; its CPU time is in the README.
   * - M3
     - An erased stored word reads all ones, the firmware loads code 63 at
       boot, and the clock runs 21% slow at tt with done set and fail clear.
     - Serious
     - The stored word holds the code and its complement. A word that does not
       check keeps the register's code and sets done and fail. Reset sets the
       typical code (26), and start clears done and fail.
     - fsm bench cases load_good, load_erased, load_zeros, reset_code,
       reset_window, start_clears and busy_requests.
   * - M4
     - The model was checked at 1.2 V and 27 C, where code 0 is the fitted f0,
       so the check agreed by construction.
     - Low
     - The model is checked only at points that were not fitted: codes 0, 63
       and the chosen code at 1.08 and 1.32 V with -20 and 85 C, and since
       section 5's R1 at every other run that the fit did not use.
     - Row model_agreement at every corner.
   * - T1
     - A clk stall in the final code's window reads it about 22 counts low,
       so a code 19 counts fast was kept against a nearer neighbour and judged
       on the spoilt count with fail clear. A lost reference edge in the
       neighbour's window did the same where the step is about 3.5%.
     - Serious
     - The kept code is measured in one more window, and done and fail come
       from that count. A trim takes at most nine windows, 298 reference
       periods (9.1 ms).
     - fsm bench cases stall_final, stall_neighbour, missing_final and
       missing_neighbour. The first and the last failed on the FSM without
       the extra window.
   * - T2
     - R8 expected a 100 us clk stall to read 256 counts low. The synchroniser
       samples the reference on clk, so the edges during a stall are lost and
       the window runs longer, and the count reads only about 22 low.
     - Low
     - None needed. The neighbour window and the confirming window absorb it,
       and the clk_stall case ends one code off with fail clear, within the
       0.6% tolerance.
     - fsm bench case clk_stall.
   * - T3
     - The reference pin of the FSM cannot be named ref, a SystemVerilog
       keyword.
     - Low
     - The pin is named reference in the RTL, the constraints and the
       datasheet.
     - The flow's constraint file stops on a missing port name.
   * - T4
     - The planned model, with the switched load as a plain sum of the bits
       and a supply and temperature law taken at the trimmed code alone,
       missed the transistors by up to 0.96% at slow, code 63, against 0.4%.
     - Serious
     - The model gained a bit-5 pairing term fitted from code 62, and a law
       with supply, temperature and cross terms whose coefficients are linear
       in the switched load, fitted at codes 0 and 62 from points that are
       not check points (Design failures, 6.1 to 6.4). The trim bench runs 37
       transients a corner. This changes the model part of the plan, and the
       change was reviewed by a reader who took no part in it (section 5).
     - Row model_agreement at every corner.

5 Review of the changed model
=============================

The changed model (Design failures, 6.4) was read by a reviewer who took no
part in it, with the requirement, the plan and the model's files, and who
worked cases through the fitted parameter sets and the model in Icarus. No
transistor run was made for the review. Its findings are below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The fit has 20 parameters and 20 runs a corner, so it reproduces every
       fitted run exactly, and the twelve check points test little more than
       the law's shape at the extremes. A wrong model with one constant
       pairing term for every code with bit 5 passed model_agreement at every
       corner while missing code 32 by 0.52 to 0.78% at 1.2 V and 27 C.
     - Moderate
     - The trim bench checks the model at every run that the fit did not use,
       which adds the chosen code's other supply and temperature runs, and
       runs codes 15 and 33 at 1.2 V and 27 C for the check alone (two
       transients a corner). The wrong model then fails at code 33 at every
       corner.
     - Row model_agreement at every corner.
   * - R2
     - clk stayed x for ever after one half period with an unknown code,
       because the toggle of x is x, so the FSM never ran after a reset that
       left the code unknown for a moment.
     - Moderate
     - clk leaves x at the first half period with a known code.
     - Test model-out-of-range in tests/model.test runs the clock again after
       an x; the fsm bench's cases run from reset.
   * - R3
     - A supply or temperature outside the range, such as an unconnected vdd
       at 0 V or a supply in millivolts, ran the model silently 26% slow or
       stopped its clock.
     - Moderate
     - Outside 1.08 to 1.32 V and -20 to 85 C the model reports an error and
       drives clk to x until the inputs return.
     - Test model-out-of-range.
   * - R4
     - An unknown en gave clk low, and en going from x to low left clk at x.
     - Minor
     - clk follows en at once whenever en is not high: low for low, x for x.
     - The model's own code; no separate test.
   * - R5
     - The model accepted a value with a unit glued on (f0 3.2089MHz read as
       3.2 Hz) and a name given twice, which the fit rejects.
     - Minor
     - The model stops on a third field and on a name given twice. It still
       stops on a comment line over 255 characters, which the fit never
       writes.
     - Tests model-name-twice and model-unit-suffix.
   * - R6
     - The fit accepts a NaN or a run in the wrong unit (for example
       megahertz) without a message.
     - Low
     - None. The trim bench feeds the fit only in hertz from its own
       measurements, which stop on a run that does not oscillate.
     - Tests of fit.tcl in tests/model.test for malformed input.
   * - R7
     - The model gives its first clk edge 195 ns after en, against 0.55 to
       2.25 us on transistors, and its ports (real vdd and temp, a trim bus)
       differ from the macro's pins.
     - Low
     - None in the model. The datasheet gives the start-up time and the
       model's ports.
     - Datasheet, section 9.

6 Trim FSM start
================

The case below was found in the trim FSM's start input after the reviews
above. Its case was run with ``make fsm`` on the fixed FSM, and on the FSM
without the fix.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The idle FSM began a trim whenever start was high, so a start held
       past done began a second trim at once and done fell again; a tester
       that holds start until it sees done saw done for one clk cycle.
     - Moderate
     - Start acts on its rising edge after a two-flop synchroniser, so the
       FSM takes it on the third rising clk edge after it rises, and holding
       it begins no other trim.
     - fsm bench case start_held (row fsm_failures), which holds start for
       3000 clk cycles past done. It failed on the FSM without the fix.

7 Simulation time
=================

The review of the plan for the second cut of the ring, standby and the drawn
bias recomputed the CI run's time and found the case below, which is fixed
by the benches alone. The other findings of that review concern circuits that
are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S4
     - The clean-clone CI run of commit 4f3e540 took 562.8 CPU minutes
       and 98.6 minutes on 8 cores, on a machine that development runs
       shared. On a machine of 2 cores it could not finish within CI's 120
       minutes. Every frequency run lasted 8 us, the duty cycle over
       mismatch ran 80 transients of its own, and the bit-5 fault reran the
       trim bench's 38 transients at every corner.
     - Serious
     - Frequency runs last thirteen estimated periods, the cold mismatch runs
       give duty_mismatch, the bit-5 fault is caught by the model's step from
       code 31 to 32 of an eight-run fit bench, the solver runs at reltol
       1e-3 with a 3 ns maximum step, and the trim bench runs its points one
       at a time (Design failures, 7.1 and 7.2). No row or sample was cut.
     - The CPU minutes and wall time of the clean-clone CI run of commit
       fd35eed, 171.0 CPU minutes and 29.4 minutes, with the table of
       where they went in the README.

8 Second cut of the ring and bias
=================================

The review of the plan found the two cases below in the first cut's bias and
ring. The second cut fixes both, and the figures come from the clean-clone
CI run of commit 060a122, with the core extracted from its layout. Design
failures, 8.1, gives the measured split of the first cut's supply
coefficient, and 8.2 to 8.7 the failures met while the second cut was built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S2
     - The first cut's jitter estimate was 230 ps at slow against the
       stretch row's 150 ps. With white noise near (kT/C)(1 + I_T R_L /
       4 V_T) per output and a slope near I_T / C, a larger load resistor
       alone could not pass about 190 ps, and the tail current had to
       roughly double within the 32 uA aimed at for the supply current.
     - Serious
     - Each tail is three mirror units, about 7 uA at typical, twice the
       first cut's, with a cascode from the bias block. The loads went to
       64 kOhm and the pairs to a W/L of 10, so that the pair stays out of
       its linear region at fast and 85 C (Design failures, 8.5), and the
       capacitors were scaled to keep the frequency. The estimate is 127 ps
       at slow, the supply current 29.1 uA at typical, and the tail and
       cascode saturation margin at least 66.9 mV at 1.08 V.
     - Rows jitter (stretch) and saturation_margin at every corner, and
       supply_current at typical.
   * - S3
     - The K device's drain sat at pbias, one source-gate drop below the
       rail, and the unit's at ngate, so the difference between the two
       drains followed the rail and moved I_B through drain-induced barrier
       lowering. With the tails, whose drains followed the rail through the
       pair's common source, it gave a supply coefficient of 0.17 per volt
       at typical and 0.20 at slow. Each path carried about half
       (Design failures, 8.1).
     - Serious
     - A cascode holds the K device's drain about 0.15 V above ngate, its
       gate set by a replica stack, and the ring's tails are cascoded with
       their drains held near nbias. The fitted coefficient is 0.020 to
       0.033 per volt at code 0 and 0.010 to 0.026 at code 62, the drift
       over supply and temperature -0.43 to +0.76%, and vt_error -0.52 to
       +0.68%.
     - Rows supply_coefficient_code0 and supply_coefficient_code62 at
       every corner, from the trim bench's fit, and the drift and vt_error
       rows.

9 Standby and power-down
========================

The review of the second-cut plan found S1 in the standby plan, and its runs
on the extracted core found two cases of short clock phases at en's edges.
V3 of the first circuit's review belongs here as well. S1 and the two phase
cases are fixed, and the phases bench covers them at every corner. V3's fix
holds, but the control gates that the other fixes brought put the
power-down current back over its row.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V3
     - With en low at fast, 85 C and 1.32 V the macro drew 0.456 uA, most
       of it gate tunnelling in the six output gate capacitors and drain
       leakage in the tails, all fed from vdd through the ring's loads.
     - Moderate
     - A PMOS header between vdd and the ring's load rail, opened once the
       stop latch has taken en falling, with an NMOS that pulls the rail
       to vss (Design failures, 9.1). It cut the current from 456 to
       42.3 nA at fast, but the stop latch's and wake logic's control
       gates put it back at 161 nA in the clean-clone CI run of commit
       f3afc8b, over the project's row of 100 nA. Three attempts are recorded
       (Design failures, 9.5), and the row stands in signoff/pending.
     - Row enlow_current (bench enlow) at every corner in every CI run.
   * - S1
     - Re-arming the start-up seed in standby draws a few microamperes
       through its load and the injector's current into the loop, which
       puts standby at typical over 4 uA, and the seed latch releases 0.5
       to 1.3 us after it is armed, which breaks the 1 us wake-up at slow.
     - Serious
     - The seed and injector stay off in standby, the nbias branch stops,
       and the wake is seeded by kick, a pulse from wake's rise on a sink
       of its own on the third stage's output. Standby draws 4.61 uA at
       most and the wake-up from standby takes 0.76 us at most in the
       CI run of commit f3afc8b.
     - Rows standby_current, standby_current_typ and wake_standby (bench
       phases) at every corner.
   * - Phase at en's fall
     - When en falls a quarter period into a high phase, clk falls at once
       and the logic sees a high phase about half its width.
     - Serious
     - A latch in the buffer takes en falling or stby rising only while
       the ring's phase is low, with a time-out for a ring that gives no
       edge, 0.33 to 0.51 us over the corners in development runs, and
       the header, tails and bias follow the latch (Design failures, 9.3).
     - Row whole_phase (bench phases, en and stby falling a quarter period
       into a high and into a low phase) at every corner, and the planted
       fault latch_clear_phase, which puts the latch's clear on the wrong
       phase and is caught by that row.
   * - Phase after en's rise
     - After en rises the first high phase is about 45% of the settled
       half period, and after a supply ramp at slow and code 63 the seeded
       ring gives phases of 147, 18 and 39 ns before it pauses for 1.1 us.
     - Serious
     - The latch releases clk only in a low phase once ready shows that
       the ring has left its seeded state, and every wake starts the ring
       from kick's release (Design failures, 9.4). The shortest phase is
       46.5% of the settled period in the CI run of commit f3afc8b.
     - Row whole_phase (bench phases: en rising, a 1 us supply ramp, stby
       falling, a stop during start-up and en falling in standby) at
       every corner.

10 Bias and buffer drawn
========================

The review of the whole-macro plan found W1 to W5. W1, W2, W4 and W5 concern
the drawn bias and buffer and are fixed here, together with the planted
fault that must move a figure of the model. W3 concerns the macro's LEF and
belongs to the assembled macro. The runs named below are those of the
clean-clone CI run of commit d77a641, with the bias, core and buffer extracted
from their layouts.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - Once the bias fault patches the bias layout script, its rerun of
       bias_start runs the bias bench, which probes the inner net pbias. Under
       a layout fault signoff probes only nets labelled in the top cell, so
       the run would error, and an error is no catch.
     - Serious
     - layout/bluro_bias.py labels pbias and run on Metal2 beside the nine
       ports, and layout/bluro_buffer.py labels starve, drive, mirror, tail
       and held, which the benches probe or set. The fault's patch changes
       the injector's gate in the schematic and in the layout script alike,
       and its entries rebuild with ``make layout``. The latch fault was
       met by the same case once the buffer was drawn: in the CI run of
       commit 664ed16 it patched only the schematic and went uncaught, so it
       now patches the buffer layout script as well (Design failures,
       10.5).
     - The fault bias_no_startup, caught by bias_start in signoff/bluro.toml
       (20.3 us at slow) and by bias_block_start in signoff/bluro_bias.toml
       (20.3 us), and the fault latch_clear_phase, caught by
       whole_phase_typ (2.1%).
   * - W2
     - A buffer configuration that lists only the buffer gets no bias or
       core, since the top level includes no leaf block, so every duty run
       would stop.
     - Serious
     - The buffer's own duty deck, bench/buffer_duty.sp, includes the
       schematic bias and core beside bench/macro.spice, as the core's step
       deck includes the schematic bias and buffer.
     - Row buffer_duty of signoff/bluro_buffer.toml at codes 0 and 63 and
       every corner (50.5 to 51.5%).
   * - W4
     - A planted fault aimed at a model figure of a three-corner fit bench
       would add about 14 CPU minutes, and the new configurations and the
       extracted blocks more, which passes the bound of 180 CPU minutes.
     - Serious
     - The bit-5 fault is aimed at fit_step_31_32, the model's step from
       code 31 to 32 of a fit bench of eight runs at typical alone (``trim.tcl
       -fit``), and the latch fault at whole_phase_typ, the phases bench at
       typical alone. Each such row gives its reason. The README's CPU table
       is redone from the CI run.
     - The CI run's CPU minutes and wall time in the README, 150.6 CPU
       minutes and 29.7 minutes for d77a641 and 173.1 and 33.0 for the
       documents-only commit 3db30d7 on the same machine, 16% and 4% under
       the bound rather than 20%.
   * - W5
     - Signoff compares every locked file, so a locked file not yet copied
       fails the lock check, and once copied its rows run nowhere until their
       configuration exists.
     - Serious
     - Each locked file is copied unchanged when it appears, and its rows
       stand in signoff/pending as not built until the configuration that
       includes it exists. ``make test`` runs every configuration in
       signoff/, now bluro, bluro_bias, bluro_buffer and bluro_core.
     - The lock check of every configuration and the pending list that CI
       prints, which holds the macro's two rows as not built.
   * - Fault on a model figure
     - The specification asks that one of the two circuit faults move a
       figure of the model. Since the time cuts the bit-5 plate fault had
       been caught by the drawn core's step bench, a transistor figure, so
       no circuit fault reached the model.
     - Serious
     - The bit-5 fault also runs in signoff/bluro.toml against
       fit_step_31_32. Its fit bench reruns a ring that has not settled
       fourteen periods long (Design failures, 7.2), and the model's step
       then reads far below its window. It stays on the drawn core's step
       bench as well.
     - fit_step_31_32 under the fault (-19.5% at typical, against the fault-free 0.739%).

11 Model view
=============

A later check of the delivered model view found the case below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The recorded sets ran up to 0.58% above the drawn macro at fast, code
       0, unseen by model_agreement.
     - Serious
     - Trim bench runs start the off plates settled, and the sets are refitted
       from them.
     - Row delivered_model_agreement (Design failures, 11.1).
