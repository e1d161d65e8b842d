* ============================================================================
* bluro_core.spice  ring with loads, trim arrays and load-rail header
* ============================================================================

.include bluro_ring.spice
.include bluro_load.spice

.subckt bluro_core vdd vss pd nbias ncas seed t0 t1 t2 t3 t4 t5 outp outn

* load-rail header
* With pd high the rail is pulled to vss, so the outputs, their gate
* capacitors and the tail drains fall and stop leaking. A 0.3 um PMOS leaks
* an eighth of a minimum-length one at fast and 85 C for twice its on
* resistance.
xheader   rail pd vdd vdd sg13_lv_pmos w=24u l=0.3u ng=4    ; 195 Ohm at slow and -20 C, 3.4 mV there at the ring's current, 9.9 nA off at fast and 85 C
xdrain    rail pd vss vss sg13_lv_nmos w=0.5u l=0.13u       ; holds the rail at vss against the header's leakage

* the buffer takes the third stage's outputs
xring     rail vss nbias ncas seed o1p o1n o2p o2n outp outn bluro_ring

* output loads
xload_o1p o1p  vss t0 t1 t2 t3 t4 t5 bluro_load
xload_o1n o1n  vss t0 t1 t2 t3 t4 t5 bluro_load
xload_o2p o2p  vss t0 t1 t2 t3 t4 t5 bluro_load
xload_o2n o2n  vss t0 t1 t2 t3 t4 t5 bluro_load
xload_o3p outp vss t0 t1 t2 t3 t4 t5 bluro_load
xload_o3n outn vss t0 t1 t2 t3 t4 t5 bluro_load

.ends bluro_core
