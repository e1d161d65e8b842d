* ============================================================================
* bluro_trim.spice  six-bit binary MIM trim array
* ============================================================================

.subckt bluro_trim out vss t0 t1 t2 t3 t4 t5

* ----------------------------------------------------------------------------
* Binary capacitors
* ----------------------------------------------------------------------------
* A bit switched on sits behind its switch resistance, and the ring sees it
* as roughly C - 3 R_on C^2 / (R_L C_L). Bits 2 to 5 are therefore enlarged
* beyond their binary value, or bit 5 comes out 0.8 unit short at code 32.
xcap0 out plate0 cap_cmim w=2.920u  l=2.920u     ; one 13.04 fF unit, with the off switch's 0.22 fF in series
xcap1 out plate1 cap_cmim w=4.135u  l=4.135u     ; two units, as bit 0
xcap2 out plate2 cap_cmim w=5.865u  l=5.870u     ; four units, plus 0.2 fF for R_on
xcap3 out plate3 cap_cmim w=8.315u  l=8.315u     ; eight units, plus 0.5 fF for R_on
xcap4 out plate4 cap_cmim w=11.785u l=11.790u    ; 16 units, plus 1.4 fF for R_on
xcap5 out plate5 cap_cmim w=16.845u l=16.840u    ; 32 units, plus 10.7 fF for R_on

* ----------------------------------------------------------------------------
* Switches
* ----------------------------------------------------------------------------
* Every switch is the same 0.2 um device, because narrower ones leak more in
* this kit and bit 5 needs no more. The capacitors absorb its junction.
xsw0 plate0 t0 vss vss sg13_lv_nmos w=0.2u l=0.13u    ; least off leakage of any width at minimum length
xsw1 plate1 t1 vss vss sg13_lv_nmos w=0.2u l=0.13u    ; as bit 0
xsw2 plate2 t2 vss vss sg13_lv_nmos w=0.2u l=0.13u    ; as bit 0
xsw3 plate3 t3 vss vss sg13_lv_nmos w=0.2u l=0.13u    ; as bit 0
xsw4 plate4 t4 vss vss sg13_lv_nmos w=0.2u l=0.13u    ; as bit 0
xsw5 plate5 t5 vss vss sg13_lv_nmos w=0.2u l=0.13u    ; 3.2 kOhm on, R_on C 1.4 ns, 1% of R_L C_L
.ends bluro_trim
