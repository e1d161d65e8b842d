* ============================================================================
* bluro_load.spice  load on one ring output
* ============================================================================

.include bluro_trim.spice

.subckt bluro_load out vss t0 t1 t2 t3 t4 t5

* trim array
xtrim out vss t0 t1 t2 t3 t4 t5 bluro_trim

* gate capacitor
xgate vss out vss vss sg13_lv_nmos w=5.5u l=5.5u     ; 0.37 pF in strong inversion, oxide moves against the MIM

* fixed load
* The ring's stage delay is near 0.46 R_L C_L, since no stage settles before
* the next edge and the tail capacitor speeds each crossing. 2.56 MHz at code
* 27 therefore takes a code-0 load near 1.4 pF, with the unit scaled to match.
xfix  out vss cap_cmim w=24.33u l=24.33u             ; 0.89 pF centres the trim range between slow and fast process with the drawn wiring

.ends bluro_load
