BLURO start from a supply ramp at codes 0 and 63
* ============================================================================
* mc_cold.sp  supply ramp, codes 0 and 63, no initial condition
* ============================================================================

.include bench/macro.spice

* 1 us supply ramp from 1 us, en tied to the logic rail
vsupply supply 0 PWL(0 0 1u 0 2u {vdd})
vlogic  logic  0 PWL(0 0 1u 0 2u {vdd})
venable en_in  0 PWL(0 0 1u 0 2u {vdd})
vstandby stby_in 0 0

* Over the 40 mismatch samples of the CI run of commit a586ad0 the ring's
* amplitude was within 1% of its final value by 3.91 us at code 0 and 4.28 us
* at code 63. Each run ends thirteen periods after 3.6 us, so the ten judged
* periods begin after about 4.7 us at code 0 and 5.3 us at code 63.
* A cold start stopped on a timestep too small near 2.84 us in one or two
* of 40 samples at trtol 14, and again at ngspice's default of 7 once the
* stop latch and wake logic were in, so these runs take trtol 4 (Design
* failures, 9.6).
.option trtol=4
.tran 1n {3.6u + frequency_stop} 0 3n

.control
set codes  = ( 0 63 )
set prefix = code
set extra  = (  )
source bench/runs.control
.endc

.end
