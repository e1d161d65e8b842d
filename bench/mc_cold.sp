BLURO start from a supply ramp at codes 0 and 63
* ============================================================================
* mc_cold.sp  supply ramp, codes 0 and 63, no initial condition
* ============================================================================

.include bench/macro.spice

* 1 us supply ramp from 1 us, en tied to the logic rail
vsupply supply 0 PWL(0 0 1u 0 2u {vdd})
vlogic  logic  0 PWL(0 0 1u 0 2u {vdd})
venable en_in  0 PWL(0 0 1u 0 2u {vdd})

* Without mismatch the ring runs from about 3 us, and its amplitude is
* within 1% of its final value by 3.8 us (code 0) and 4.4 us (code 63), or
* 4.5 us in the slowest of 16 mismatch samples. Each run ends thirteen
* periods after 4.5 us, so the ten judged periods begin 1.8 us later still.
.tran 1n {4.5u + frequency_stop} 0 3n

.control
set codes  = ( 0 63 )
set prefix = code
set extra  = (  )
source bench/runs.control
.endc

.end
