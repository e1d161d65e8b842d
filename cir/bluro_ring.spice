* ============================================================================
* bluro_ring.spice  differential delay cell and three-stage ring
* ============================================================================

* ----------------------------------------------------------------------------
* Delay cell
* ----------------------------------------------------------------------------
.subckt bluro_stage vdd vss nbias ncas inp inn outp outn

* loads, each in two halves for the common-centroid layout
* The swing follows the tail current, which rises with temperature. With
* 80 kOhm loads and a W/L of 20 the pair entered its linear region at fast
* and 85 C, and the frequency rose 4.3% from 27 to 85 C there. With 64 kOhm
* and a W/L of 10 it rises 0.5%.
xload_p1 vdd   mid_p vss rppd w=2u l=247.4u    ; 2 um precision width, two halves make 64 kOhm
xload_p2 mid_p outp  vss rppd w=2u l=247.4u    ; as above
xload_n1 vdd   mid_n vss rppd w=2u l=247.4u    ; matched to the p side, own instances
xload_n2 mid_n outn  vss rppd w=2u l=247.4u    ; as above

* pair
xpair_p outn inp tail vss sg13_lv_nmos w=10u l=1u ng=2    ; W/L 10 in weak inversion, 1 um keeps r_o near 5 R_L
xpair_n outp inn tail vss sg13_lv_nmos w=10u l=1u ng=2    ; matched half, own instance

* tail
* Three units of the nbias diode carry three times its 2 I_B, about 7 uA at
* typical, twice the first cut's tail current, for the jitter. The cascode
* holds the tail's drain near the diode's own drain voltage, nbias, so the
* copy is close and the rail does not reach it through the pair's common
* source.
xcas    tail ncas foot vss sg13_lv_nmos w=30u l=1u ng=3    ; weak inversion for a low V_GS, leaves headroom over the tail at 1.08 V
xtail   foot nbias vss vss sg13_lv_nmos w=24u l=8u ng=3    ; three shared mirror units in one device, large because its spread sets most of the frequency spread
xc_tail tail vss cap_cmim w=25.77u l=25.77u               ; 1.0 pF holds the tail node against kickback
.ends bluro_stage

* ----------------------------------------------------------------------------
* Ring
* ----------------------------------------------------------------------------
.subckt bluro_ring vdd vss nbias ncas seed o1p o1n o2p o2n o3p o3n

* the first stage takes its inputs crossed for the odd inversion
xstage1 vdd vss nbias ncas o3n o3p o1p o1n bluro_stage
xstage2 vdd vss nbias ncas o1p o1n o2p o2n bluro_stage
xstage3 vdd vss nbias ncas o2p o2n o3p o3n bluro_stage

* start-up seed
* While seed is high the sink pulls o1p below the ring's low level, which
* holds the second stage in limiting and the ring in one known state.
xseed o1p seed vss vss sg13_lv_nmos w=0.15u l=5u    ; a few uA at full gate drive, above I_T
.ends bluro_ring
