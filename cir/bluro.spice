* ============================================================================
* bluro.spice  BLURO clock macro top level
* ============================================================================
* The leaf blocks bluro_bias, bluro_core and bluro_buffer live in their own
* files and are not included here, so that a simulation that supplies an
* extracted core does not see a second schematic copy of it.

.subckt bluro vdd vss en stby t0 t1 t2 t3 t4 t5 clk

* bias, ring seed, wake pulse and ready
xbias   vdd vss on wake nbias ncas seed kick ready                  bluro_bias

* ring with its loads, trim arrays and rail header, which pd opens
xcore   vdd vss pd nbias ncas seed t0 t1 t2 t3 t4 t5 outp outn      bluro_core

* differential to CMOS, stop latch and mode control
xbuffer vdd vss en stby nbias outp outn kick ready clk on wake pd   bluro_buffer

* buffer input route, outside the drawn core
xroute_p outp vss cparasitic c=10f
xroute_n outn vss cparasitic c=10f

.ends bluro
