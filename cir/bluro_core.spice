* ============================================================================
* bluro_core.spice  ring with loads and trim arrays
* ============================================================================

.include bluro_ring.spice
.include bluro_load.spice

.subckt bluro_core vdd vss nbias ncas seed t0 t1 t2 t3 t4 t5 outp outn

* the buffer takes the third stage's outputs
xring     vdd vss nbias ncas seed o1p o1n o2p o2n outp outn bluro_ring

* output loads
xload_o1p o1p  vss t0 t1 t2 t3 t4 t5 bluro_load
xload_o1n o1n  vss t0 t1 t2 t3 t4 t5 bluro_load
xload_o2p o2p  vss t0 t1 t2 t3 t4 t5 bluro_load
xload_o2n o2n  vss t0 t1 t2 t3 t4 t5 bluro_load
xload_o3p outp vss t0 t1 t2 t3 t4 t5 bluro_load
xload_o3n outn vss t0 t1 t2 t3 t4 t5 bluro_load

.ends bluro_core
