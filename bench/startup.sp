BLURO start-up after a supply ramp and after enable
* ============================================================================
* startup.sp  arrival of full swing after a ramp and after en
* ============================================================================

.include bench/macro.spice

* steady = 0: 1 us supply ramp from 1 us, en tied to the logic rail.
* steady = 1: supply up from the start, en low until 2 us.
.param steady   = 0
.param rail0    = {steady * vdd}
.param en_start = {1u + steady * 1u}
.param en_rise  = {1u - steady * 0.99u}
vsupply supply 0 PWL(0 {rail0} 1u {rail0} 2u {vdd})
vlogic  logic  0 PWL(0 {rail0} 1u {rail0} 2u {vdd})
venable en_in  0 PWL(0 0 {en_start} 0 {en_start + en_rise} {vdd})
vstandby stby_in 0 0

.tran 1n 33u 0 3n

.control
set codes  = ( 0 63 )
set prefix = supply
set extra  = ( v(en) )
source bench/runs.control

alterparam steady = 1
set prefix = enable
source bench/runs.control
.endc

.end
