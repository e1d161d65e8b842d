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
xcap0 out plate0 cap_cmim w=3.085u  l=3.085u     ; one 14.6 fF unit, for steps under 0.9% at every corner, with the off switch's 0.22 fF in series
xcap1 out plate1 cap_cmim w=4.370u  l=4.370u     ; two units, as bit 0
xcap2 out plate2 cap_cmim w=6.195u  l=6.200u     ; four units, plus 0.2 fF for R_on
xcap3 out plate3 cap_cmim w=8.785u  l=8.785u     ; eight units, plus 0.5 fF for R_on
xcap4 out plate4 cap_cmim w=12.445u l=12.450u    ; 16 units, plus 1.4 fF for R_on
xcap5 out plate5 cap_cmim w=17.895u l=17.890u    ; 32 units, plus about 13 fF for R_on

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
