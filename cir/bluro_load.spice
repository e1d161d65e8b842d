* ============================================================================
* bluro_load.spice  load on one ring output
* ============================================================================

.include bluro_trim.spice

.subckt bluro_load out vss t0 t1 t2 t3 t4 t5

* trim array
xtrim out vss t0 t1 t2 t3 t4 t5 bluro_trim

* gate capacitor
* Its capacitance falls at slow process where the MIM's rises, which narrows
* the frequency's spread over process. A PMOS gate leaks about a tenth of an
* NMOS one with the outputs at the rail in power-down. Its well sits on the
* output.
xgate out vss out out sg13_lv_pmos w=16u l=4.3u ng=2  ; 0.84 pF in inversion, two fingers to keep the channel's resistance off the delay

* fixed load
* The ring's stage delay is near 0.46 R_L C_L, since no stage settles before
* the next edge and the tail capacitor speeds each crossing. The doubled tail
* current of the second cut raised the frequency by about 30%, so the gate
* and fixed capacitors together grew to bring 2.56 MHz back near code 27.
xfix  out vss cap_cmim w=26.7u l=26.7u               ; 1.07 pF centres the trim range between slow and fast process with the drawn wiring

.ends bluro_load
