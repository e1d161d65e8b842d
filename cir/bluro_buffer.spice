* ============================================================================
* bluro_buffer.spice  ring output to CMOS clock buffer
* ============================================================================

.subckt bluro_buffer vdd vss en nbias inp inn clk enb

* ----------------------------------------------------------------------------
* Comparator
* ----------------------------------------------------------------------------

* tail
xtail    tail    nbias   vss   vss   sg13_lv_nmos  w=8u    l=8u         ; exact copy of the nbias diode, so the tail carries I_B

* pair
xinn     mirror  inn     tail  vss   sg13_lv_nmos  w=1.6u  l=2.4u       ; W/L 0.67 keeps V_GS above the mirror's V_SG for drain headroom, 3.84 um2 for 2.8 mV rms pair offset
xinp     drive   inp     tail  vss   sg13_lv_nmos  w=1.6u  l=2.4u       ; matched half of xinn, drives the starved inverter so clk follows inp

* mirror load
xload    mirror  mirror  vdd   vdd   sg13_lv_pmos  w=16u   l=1u   ng=4  ; W/L 16 in weak inversion for a low V_SG, 16 um2 against mismatch, 1 um for a fast gate
xmirror  drive   mirror  vdd   vdd   sg13_lv_pmos  w=16u   l=1u   ng=4  ; matched half of xload

* ----------------------------------------------------------------------------
* Starved inverter
* ----------------------------------------------------------------------------
* xpull is half as long as the mirror to keep the drive node light, which
* moves the trip point by about 10 mV at drive and well under 1 mV at the
* input. The sink was sized on the second cut's ring, whose outputs sit lower
* and swing wider than the first cut's: with a quarter copy clk stayed high
* for 51 to 52.5% of the period, with 3/8 for 50 to 51%.
xpull    starve  drive   vdd   vdd   sg13_lv_pmos  w=4u    l=0.5u       ; W/L 8, half the mirror's W/L
xsink    starve  nbias   vss   vss   sg13_lv_nmos  w=3u    l=8u         ; 3/8 copy of the nbias diode, its fall on starve balances the duty cycle at the ring's levels

* ----------------------------------------------------------------------------
* Clock inverters
* ----------------------------------------------------------------------------

xn1      clkb    starve  vss   vss   sg13_lv_nmos  w=0.3u  l=0.13u      ; small gate on the sink-limited falling edge of starve
xp1      clkb    starve  vdd   vdd   sg13_lv_pmos  w=0.6u  l=0.13u      ; twice xn1 to offset the lower hole mobility
xn2      clk     clkb    vss   vss   sg13_lv_nmos  w=0.5u  l=0.13u      ; drives one sg13g2_buf_4 input and 100 fF of wire
xp2      clk     clkb    vdd   vdd   sg13_lv_pmos  w=1u    l=0.13u      ; twice xn2 to offset the lower hole mobility

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------

* en inversion
xnen     enb     en      vss   vss   sg13_lv_nmos  w=0.3u  l=0.13u      ; also drives the core's rail header, about 70 fF, in a few ns
xpen     enb     en      vdd   vdd   sg13_lv_pmos  w=0.3u  l=0.13u      ; as xnen

* power-down holds
* With en low nbias is at vss and the sink is off, so starve would float.
* xhold turns xpull off and xclamp grounds starve, which holds clk low.
xhold    drive   en      vdd   vdd   sg13_lv_pmos  w=0.3u  l=0.13u      ; minimum size, it only overrides the unbiased pair
xclamp   starve  enb     vss   vss   sg13_lv_nmos  w=0.3u  l=0.13u      ; minimum size, xpull is already off when it acts

.ends
