BLURO start from a supply ramp at codes 0 and 63
* ============================================================================
* mc_cold.sp  supply ramp, codes 0 and 63, no initial condition
* ============================================================================

.include bench/macro.spice

* 1 us supply ramp from 1 us, en tied to the logic rail
vsupply supply 0 PWL(0 0 1u 0 2u {vdd})
vlogic  logic  0 PWL(0 0 1u 0 2u {vdd})
venable en_in  0 PWL(0 0 1u 0 2u {vdd})

.control
set codes  = ( 0 63 )
set stop   = 16u
set prefix = code
set extra  = (  )
source bench/runs.control
.endc

.end
