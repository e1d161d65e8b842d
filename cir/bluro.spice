* ============================================================================
* bluro.spice  BLURO clock macro top level
* ============================================================================
* The leaf blocks bluro_bias, bluro_core and bluro_buffer live in their own
* files and are not included here, so that a simulation that supplies an
* extracted core does not see a second schematic copy of it.

.subckt bluro vdd vss en t0 t1 t2 t3 t4 t5 clk

* bias and ring seed
xbias   vdd vss en nbias ncas seed                    bluro_bias

* ring with its loads, trim arrays and rail header, which enb opens
xcore   vdd vss enb nbias ncas seed t0 t1 t2 t3 t4 t5 outp outn bluro_core

* differential to CMOS
xbuffer vdd vss en nbias outp outn clk enb             bluro_buffer

* buffer input route, outside the drawn core
xroute_p outp vss cparasitic c=10f
xroute_n outn vss cparasitic c=10f

.ends bluro
