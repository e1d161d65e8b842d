BLURO held off by en, stopped in either clk state
* ============================================================================
* enlow.sp  clk level and supply current with en low
* ============================================================================

.include bench/macro.spice

vsupply supply 0 {vdd}
vlogic  logic  0 {vdd}

* A kit flop drops en on the edge after 6 us, so the macro stops right
* after a rising clk edge (sense = 0) or a falling one (sense = 1). Its
* reset holds en high until the flop has seen the running clock. The runs
* start from zero state, because the flop's state made the operating point
* fail at slow, and the macro starts itself well before 6 us.
.param sense = 0
vsense   select  0 {sense * vdd}
vreset   reset_b 0 PWL(0 0 0.5u 0 0.51u {vdd})
vstop    stop    0 PWL(0 0 6u 0 6.01u {vdd})
xinvert  clk_n   clk logic 0 sg13g2_inv_1
xselect  clk_ff  clk clk_n select logic 0 sg13g2_mux2_1
xflop    stopped en_in clk_ff stop reset_b logic 0 sg13g2_dfrbp_1

.control
set codes  = ( 0 )
set stop   = 20u
set prefix = rise
set extra  = ( i(vsupply) )
set uic
source bench/runs.control

alterparam sense = 1
set prefix = fall
source bench/runs.control
.endc

.end
