* ============================================================================
* bluro_ring.spice  differential delay cell and three-stage ring
* ============================================================================

* ----------------------------------------------------------------------------
* Delay cell
* ----------------------------------------------------------------------------
.subckt bluro_stage vdd vss nbias inp inn outp outn

* loads, each in two halves for the common-centroid layout
xload_p1 vdd   mid_p vss rppd w=2u l=309.3u    ; 2 um precision width, two halves make 80 kOhm
xload_p2 mid_p outp  vss rppd w=2u l=309.3u    ; as above
xload_n1 vdd   mid_n vss rppd w=2u l=309.3u    ; matched to the p side, own instances
xload_n2 mid_n outn  vss rppd w=2u l=309.3u    ; as above

* pair
xpair_p outn inp tail vss sg13_lv_nmos w=20u l=1u ng=2    ; W/L 20 in weak inversion, 1 um keeps r_o near 5 R_L
xpair_n outp inn tail vss sg13_lv_nmos w=20u l=1u ng=2    ; matched half, own instance

* tail
* The tail sits about 0.55 V above the nbias diode's drain, so it carries
* about 1.21 I_B at typical through drain-induced barrier lowering.
xtail   tail nbias vss vss sg13_lv_nmos w=8u l=4u     ; shared mirror unit, large because its spread sets most of the frequency spread
xc_tail tail vss cap_cmim w=25.77u l=25.77u           ; 1.0 pF holds the tail node against kickback
.ends bluro_stage

* ----------------------------------------------------------------------------
* Ring
* ----------------------------------------------------------------------------
.subckt bluro_ring vdd vss nbias seed o1p o1n o2p o2n o3p o3n

* the first stage takes its inputs crossed for the odd inversion
xstage1 vdd vss nbias o3n o3p o1p o1n bluro_stage
xstage2 vdd vss nbias o1p o1n o2p o2n bluro_stage
xstage3 vdd vss nbias o2p o2n o3p o3n bluro_stage

* start-up seed
* While seed is high the sink pulls o1p below the ring's low level, which
* holds the second stage in limiting and the ring in one known state.
xseed o1p seed vss vss sg13_lv_nmos w=0.15u l=5u    ; a few uA at full gate drive, above I_T
.ends bluro_ring
