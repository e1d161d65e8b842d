* ============================================================================
* bluro_buffer.spice  ring output to CMOS clock buffer
* ============================================================================

.subckt bluro_buffer vdd vss en nbias inp inn clk

* ----------------------------------------------------------------------------
* Comparator
* ----------------------------------------------------------------------------

* tail
xtail    tail    nbias   vss   vss   sg13_lv_nmos  w=8u    l=4u    ; exact copy of the nbias diode, so the tail carries I_B

* pair
xinn     mirror  inn     tail  vss   sg13_lv_nmos  w=0.8u  l=4u    ; W/L 0.2 lifts V_GS above the mirror's V_SG for drain headroom, 3.2 um2 keeps the offset near 5 mV rms
xinp     drive   inp     tail  vss   sg13_lv_nmos  w=0.8u  l=4u    ; matched half of xinn, drives the starved inverter so clk follows inp

* mirror load
xload    mirror  mirror  vdd   vdd   sg13_lv_pmos  w=4u    l=1u    ; W/L 4 keeps V_SG low at half the tail current, 1 um keeps its gate fast enough for 3.8 MHz
xmirror  drive   mirror  vdd   vdd   sg13_lv_pmos  w=4u    l=1u    ; matched half of xload

* ----------------------------------------------------------------------------
* Starved inverter
* ----------------------------------------------------------------------------

xpull    starve  drive   vdd   vdd   sg13_lv_pmos  w=8u    l=1u    ; twice the mirror's W/L at the same length, so it meets the sink current exactly where the pair balances
xsink    starve  nbias   vss   vss   sg13_lv_nmos  w=8u    l=4u    ; exact copy of the nbias diode, limits the stage to I_B

* ----------------------------------------------------------------------------
* Clock inverters
* ----------------------------------------------------------------------------

xn1      clkb    starve  vss   vss   sg13_lv_nmos  w=0.3u  l=0.13u ; small gate on the sink-limited falling edge of starve
xp1      clkb    starve  vdd   vdd   sg13_lv_pmos  w=0.6u  l=0.13u ; twice xn1 to offset the lower hole mobility
xn2      clk     clkb    vss   vss   sg13_lv_nmos  w=0.5u  l=0.13u ; drives one sg13g2_buf_4 input and 100 fF of wire
xp2      clk     clkb    vdd   vdd   sg13_lv_pmos  w=1u    l=0.13u ; twice xn2 to offset the lower hole mobility

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------

* en inversion
xnen     enb     en      vss   vss   sg13_lv_nmos  w=0.3u  l=0.13u ; minimum inverter, static load only
xpen     enb     en      vdd   vdd   sg13_lv_pmos  w=0.3u  l=0.13u ; minimum inverter, static load only

* power-down holds
* With en low nbias is at vss and the sink is off, so starve would float.
* xhold turns xpull off and xclamp grounds starve, which holds clk low.
xhold    drive   en      vdd   vdd   sg13_lv_pmos  w=0.3u  l=0.13u ; minimum size, it only overrides the unbiased pair
xclamp   starve  enb     vss   vss   sg13_lv_nmos  w=0.3u  l=0.13u ; minimum size, xpull is already off when it acts

.ends
