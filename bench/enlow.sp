BLURO held off by en, stopped in either clk state
* ============================================================================
* enlow.sp  clk level and supply current with en low
* ============================================================================

.include bench/macro.spice

* Each run starts from an unpowered macro and a 1 us supply ramp, as the
* startup bench does, so it needs no operating point and no initial state.
vsupply supply 0 PWL(0 0 1u {vdd})
vlogic  logic  0 PWL(0 0 1u {vdd})

* A flop drops en on the edge after 6 us, so the macro stops right after a
* rising clk edge (sense = 0) or a falling one (sense = 1). It is ngspice's
* digital flop behind a threshold at half the rail, which adds no load to
* clk beyond the specified one. With the kit's flop, inverter and mux on
* clk, one in a few runs of the extracted core stopped on a too small
* timestep during the ring's start-up (Design failures, 4.7). The flop
* starts with Q low, so en is high until the first stop edge.
.param sense = 0
vsense   select  0 {sense * vdd}
vstop    stop    0 PWL(0 0 6u 0 6.01u {vdd})
asample  [clk select stop] [dclk dsense dstop] threshold
aedge    [dclk dsense] dedge  edge
aflop    dstop dedge null null dstopped den flop
adrive   [den] [en_in] level
vstandby stby_in 0 0
.model threshold adc_bridge(in_low={0.5 * vdd} in_high={0.5 * vdd})
.model edge      d_xor
.model flop      d_dff(ic=0)
.model level     dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

.tran 1n 20u 0 3n

.control
set codes  = ( 0 )
set prefix = rise
set extra  = ( i(vsupply) )
source bench/runs.control

alterparam sense = 1
set prefix = fall
source bench/runs.control
.endc

.end
