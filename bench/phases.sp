BLURO clk phases at every stop and wake, standby current and wake-up
* ============================================================================
* phases.sp  stop and wake sequences, standby current
* ============================================================================

.include bench/macro.spice

* ----------------------------------------------------------------------------
* Sequences
* ----------------------------------------------------------------------------
* kind 0, enable: en rises, then en falls a quarter period into a high
*   phase and later a quarter period into a low phase, each followed by a
*   wake from power-down.
* kind 1, standby: en rises, stby rises a quarter period into a high phase
*   for 3 us, so the nbias branch has decayed, and a wake from standby
*   follows. stby then rises a quarter period into a low phase, en falls
*   and rises again during the standby, and stby falls.
* kind 2, supply: a 1 us supply ramp with en on the rail, then en falls
*   and rises, and stby rises 0.2 us later, before the ring runs, and
*   falls after 1 us.
* Every wake is followed by at least 20 whole periods before the next
* request: 2 us for the wake itself and 21 estimated periods.
.param kind     = 0
.param period   = {period_estimate}
.param segment  = {2u + 21 * period}
.param steady   = {kind == 2 ? 0 : 1}
.param rail0    = {steady * vdd}
.param turn_on  = 0.3u

.param arm1     = {(kind == 2 ? 2u : turn_on) + segment}
.param release1 = {arm1 + period + (kind == 1 ? 3u : 1.5u)}
.param arm2     = {release1 + segment}
.param en_fall  = {kind == 2 ? 2u + segment : arm2 + period + 1u}
.param en_rise  = {en_fall + 1u}
.param release2 = {kind == 0 ? arm2 + period + 1.5u : en_rise + (kind == 1 ? 0.5u : 1.2u)}
.param run_stop = {release2 + segment}

* ----------------------------------------------------------------------------
* Supplies and base levels
* ----------------------------------------------------------------------------
vsupply supply 0 PWL(0 {rail0} 1u {rail0} 2u {vdd})
vlogic  logic  0 PWL(0 {rail0} 1u {rail0} 2u {vdd})

* en before the synchronised stops: high from turn_on (from the ramp for
* kind 2), low from en_fall to en_rise for kinds 1 and 2
vbase_en  base_en 0 PWL(0 0 {turn_on} 0 {turn_on + 10n} {vdd}
+                       {kind == 0 ? run_stop : en_fall} {vdd} {kind == 0 ? run_stop + 1n : en_fall + 10n} {kind == 0 ? vdd : 0}
+                       {kind == 0 ? run_stop + 2n : en_rise} {kind == 0 ? vdd : 0} {kind == 0 ? run_stop + 3n : en_rise + 10n} {vdd})

* stby before the synchronised stops: kind 2 raises it at en_rise + 0.2 us
vbase_sb  base_sb 0 PWL(0 0 {kind == 2 ? en_rise + 0.2u : run_stop} 0 {kind == 2 ? en_rise + 0.21u : run_stop + 1n} {vdd}
+                       {kind == 2 ? release2 : run_stop + 2n} {vdd} {kind == 2 ? release2 + 10n : run_stop + 3n} 0)

* The first stop follows a rising clk edge and the second a falling one.
* Each is armed at its time, taken on the next such edge, delayed by a
* quarter period and cleared at its release. Kind 2 uses neither.
varm1     arm1_in 0 PWL(0 0 {kind == 2 ? run_stop : arm1} 0 {kind == 2 ? run_stop + 1n : arm1 + 10n} {vdd})
vrel1     rel1_in 0 PWL(0 0 {kind == 2 ? run_stop : release1} 0 {kind == 2 ? run_stop + 1n : release1 + 10n} {vdd})
varm2     arm2_in 0 PWL(0 0 {kind == 2 ? run_stop : arm2} 0 {kind == 2 ? run_stop + 1n : arm2 + 10n} {vdd})
vrel2     rel2_in 0 PWL(0 0 {kind == 2 ? run_stop : release2} 0 {kind == 2 ? run_stop + 1n : release2 + 10n} {vdd})
vsel      sel_in  0 {kind == 0 ? vdd : 0}

* ----------------------------------------------------------------------------
* Synchronised requests
* ----------------------------------------------------------------------------
* ngspice's digital gates behind a threshold at half the rail, which add no
* load to clk beyond the specified one.
asample   [clk base_en base_sb arm1_in rel1_in arm2_in rel2_in sel_in]
+         [dclk den dsb darm1 drel1 darm2 drel2 dsel] threshold
aclkb     dclk dclkb invert
aflop1    darm1 dclk  null drel1 dq1 null flop
aflop2    darm2 dclkb null drel2 dq2 null flop
aquart1   dq1 ds1 quarter
aquart2   dq2 ds2 quarter
arequest  [ds1 ds2] dstop either
astop_en  [dstop dsel] dstop_en both
astop_sb  [dstop ~dsel] dstop_sb both
aen       [den ~dstop_en] den_out both
asb       [dsb dstop_sb] dsb_out either
adrive    [den_out dsb_out] [en_in stby_in] level

.model threshold adc_bridge(in_low={0.5 * vdd} in_high={0.5 * vdd})
.model invert    d_inverter
.model flop      d_dff(ic=0)
.model quarter   d_buffer(rise_delay={period / 4} fall_delay=1n)
.model either    d_or
.model both      d_and
.model level     dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

.tran 1n {run_stop} 0 3n

* The wake-up from standby is a row at codes 0 and 63, the other sequences
* run at code 0 alone.
.control
set extra  = ( v(en) v(stby) i(vsupply) )

set codes  = ( 0 )
set prefix = enable
source bench/runs.control

alterparam kind = 1
set codes  = ( 0 63 )
set prefix = standby
source bench/runs.control

alterparam kind = 2
set codes  = ( 0 )
set prefix = supply
source bench/runs.control
.endc

.end
