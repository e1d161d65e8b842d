* ============================================================================
* bluro_bias.spice  beta-multiplier bias with start-up, seed and wake pulse
* ============================================================================

.subckt bluro_bias vdd vss on wake nbias ncas seed kick ready

* ----------------------------------------------------------------------------
* Beta multiplier
* ----------------------------------------------------------------------------
* The unit's drain is its gate, ngate. The K device's drain is held by the
* cascode xmn_kcas at vc - V_GS, which the replica stack below sets about
* 0.15 V above ngate at every corner, so neither drain follows the rail and
* the drain-induced barrier lowering between them is the same at every
* supply. The pair runs at half of I_B to stay in weak inversion, and the
* nbias branch takes a doubled copy from the PMOS mirror.
xmn_unit    ngate  ngate  vss    vss  sg13_lv_nmos w=20u  l=2u ng=2   ; W/L 10, weak inversion at 1.16 uA
xmn_k       dk     ngate  source vss  sg13_lv_nmos w=160u l=2u ng=16  ; K = 8 against the unit, same finger width
xmn_kcas    pbias  vc     dk     vss  sg13_lv_nmos w=20u  l=1u ng=2   ; holds the K drain off the rail, weak inversion for a low V_GS
xrb         source foot   vss         rppd         w=2u   l=435u      ; about 56 kOhm, 1.16 uA per branch at typical
xmn_cut     foot   on     vss    vss  sg13_lv_nmos w=4u   l=0.13u     ; opens branch two, since the K device leaks at fast with its gate low
xmp_diode   pbias  pbias  vdd    vdd  sg13_lv_pmos w=10u  l=2u        ; W/L 5 for a low V_SG at slow and cold
xmp_unit    ngate  pbias  vdd    vdd  sg13_lv_pmos w=10u  l=2u        ; matched to the diode
xmp_bias    copy   pbias  vdd    vdd  sg13_lv_pmos w=20u  l=2u ng=2   ; two units in 10 um fingers, since one 20 um finger copies only 1.6
xmp_copy    nbias  wakeb  copy   vdd  sg13_lv_pmos w=2u   l=0.13u     ; stops the nbias branch in standby, on the drain side so the copy ratio holds, wide and short for a small drop
xmn_bias    nbias  nbias  vss    vss  sg13_lv_nmos w=8u   l=8u        ; shared mirror unit, 64 um2 for matching, W/L 1 so the tails leak little with en low

* ----------------------------------------------------------------------------
* Cascode gates
* ----------------------------------------------------------------------------
* Each gate is a stack of two diodes at a quarter of I_B: a replica of the
* cascode it drives over a replica of the device below that cascode. The
* lower replica sets the held drain, the upper one adds the cascode's own
* V_GS, so both follow process and temperature but not the rail.
xmp_vc      vc     pbias  vdd    vdd  sg13_lv_pmos w=2.5u l=2u        ; a quarter of I_B, a quarter of the diode's width
xmn_vc      vc     vc     vs     vss  sg13_lv_nmos w=5u   l=1u        ; xmn_kcas at a quarter of its width, same density
xmn_vs      vs     vs     vss    vss  sg13_lv_nmos w=2u   l=4u        ; W/L 0.5, 5 times the unit's density, sets the K drain about 0.15 V above ngate
xmp_ncas    ncas   pbias  vdd    vdd  sg13_lv_pmos w=2.5u l=2u        ; a quarter of I_B, a quarter of the diode's width
xmn_ncas    ncas   ncas   nfoot  vss  sg13_lv_nmos w=1.25u l=1u       ; a ring cascode at 1/24 of its width, same density
xmn_nfoot   nfoot  nfoot  vss    vss  sg13_lv_nmos w=2u   l=8u        ; the nbias diode at 1/4 of its width and half its density, so each tail's drain sits just below nbias

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------
xmp_enb     enb    on     vdd    vdd  sg13_lv_pmos w=0.3u  l=0.13u    ; minimum inverter
xmn_enb     enb    on     vss    vss  sg13_lv_nmos w=0.15u l=0.13u    ; minimum inverter
xmp_wakeb   wakeb  wake   vdd    vdd  sg13_lv_pmos  w=0.6u  l=2u     ; inverter, 2 um like every gate that switches only at a change of mode
xmn_wakeb   wakeb  wake   vss    vss  sg13_lv_nmos  w=0.3u  l=2u     ; inverter
xmp_off     pbias  on     vdd    vdd  sg13_lv_pmos w=0.5u  l=0.13u    ; holds the mirror off
xmn_offg    ngate  enb    vss    vss  sg13_lv_nmos w=0.5u  l=0.13u    ; clamps the pair gate
xmn_off     nbias  wakeb  vss    vss  sg13_lv_nmos w=0.5u  l=0.13u    ; clamps nbias and every tail in standby and power-down
xmn_offc    ncas   enb    vss    vss  sg13_lv_nmos w=0.5u  l=0.13u    ; clamps the ring cascodes, which stacks them off over the tails
xmn_offv    vc     enb    vss    vss  sg13_lv_nmos w=0.5u  l=0.13u    ; clamps the K cascode

* ----------------------------------------------------------------------------
* Start-up latch
* ----------------------------------------------------------------------------
* The sense copy charges the run capacitor only once branch two conducts, so
* the latch flips 0.5 to 1.3 us after the loop starts. This keeps the seed
* high past the end of a 1 us ramp even where the ramp alone starts the loop.
xmp_sense   run    pbias  vdd    vdd  sg13_lv_pmos w=0.5u  l=3u       ; about 1/30 of a unit, sets the seed width with xc_run
xmp_keep    run    runb   vdd    vdd  sg13_lv_pmos w=0.3u  l=0.13u    ; holds run high after the flip
xmp_inv     runb   run    vdd    vdd  sg13_lv_pmos w=0.3u  l=0.13u    ; latch inverter
xmn_inv     runb   run    vss    vss  sg13_lv_nmos w=0.15u l=0.13u    ; latch inverter
xmn_clear   run    enb    vss    vss  sg13_lv_nmos w=0.5u  l=0.13u    ; rearms the latch while disabled
xc_run      run    vss                cap_cmim     w=7u    l=7u       ; about 75 fF, sets the seed width and holds run low on power-up
xc_runb     vdd    runb               cap_cmim     w=5u    l=5u       ; lifts runb with the supply on power-up

* ----------------------------------------------------------------------------
* Seed and injector
* ----------------------------------------------------------------------------
xmp_nand_en seedb  on     vdd    vdd  sg13_lv_pmos w=0.3u  l=0.13u    ; nand of on and the armed latch
xmp_nand_rb seedb  runb   vdd    vdd  sg13_lv_pmos w=0.3u  l=0.13u    ; nand of on and the armed latch
xmn_nand_en seedb  on     stack  vss  sg13_lv_nmos w=0.3u  l=0.13u    ; series pair, doubled width
xmn_nand_rb stack  runb   vss    vss  sg13_lv_nmos w=0.3u  l=0.13u    ; series pair, doubled width
xmp_seed    seed   seedb  vdd    vdd  sg13_lv_pmos w=0.6u  l=0.13u    ; output inverter, drives one ring sink gate
xmn_seed    seed   seedb  vss    vss  sg13_lv_nmos w=0.3u  l=0.13u    ; output inverter
xmp_inject  ngate  seedb  vdd    vdd  sg13_lv_pmos w=0.15u l=4u       ; 1 to 2 uA into the pair gate while armed
xmp_injectc vc     seedb  vdd    vdd  sg13_lv_pmos w=0.15u l=4u       ; opens the K cascode, whose gate has no current before the loop runs

* ----------------------------------------------------------------------------
* Wake pulse and ready
* ----------------------------------------------------------------------------
* The seed latch stays released in standby, so a wake from standby is
* seeded by kick, a pulse from the rise of wake, which the buffer's own
* sink puts on the ring. The pulse lasts while nbias recharges, so the ring
* leaves a known state with its tails running. After en or a supply ramp
* the delay starts only once the seed is released, so kick holds the ring
* about 0.3 us past the seed and every wake starts the ring from kick's release:
* with ready at the seed's release, the first high phase after a ramp was
* 36% of the period. ready tells the buffer that the ring has left its
* seeded state. kick has its own sink because a gate
* between the seed latch and the ring's sink stopped ngspice on a too small
* timestep as the latch flipped. The gates have 2 um gates, like the
* buffer's control gates (Design failures, 9.2).
xmp_wake2_w wtop   wakeb  vdd    vdd  sg13_lv_pmos  w=1.2u  l=2u     ; nor of wakeb and seed, series pair
xmp_wake2_s wake2  seed   wtop   vdd  sg13_lv_pmos  w=1.2u  l=2u     ; nor of wakeb and seed, drives the delay alone
xmn_wake2_w wake2  wakeb  vss    vss  sg13_lv_nmos  w=0.3u  l=2u     ; nor of wakeb and seed
xmn_wake2_s wake2  seed   vss    vss  sg13_lv_nmos  w=0.3u  l=2u     ; nor of wakeb and seed
xr_delay    wake2  delay  vss         rppd         w=0.5u  l=830u     ; about 430 kOhm, with xc_delay 0.3 us to the inverter threshold, the nbias recharge
xc_delay    delay  vss                cap_cmim     w=25.8u l=25.8u    ; 1.0 pF
xmn_reset   delay  wakeb  vss    vss  sg13_lv_nmos  w=0.6u  l=2u     ; ends a stop's delay at once, so the next wake gets a whole pulse
xmn_reset_s delay  seed   vss    vss  sg13_lv_nmos  w=0.6u  l=2u     ; holds the delay while the seed stands
xmp_dlyb    dlyb   delay  vdd    vdd  sg13_lv_pmos  w=0.6u  l=2u     ; inverter
xmn_dlyb    dlyb   delay  vss    vss  sg13_lv_nmos  w=0.3u  l=2u     ; inverter
xmp_pulse_w pulseb wake   vdd    vdd  sg13_lv_pmos  w=0.6u  l=2u     ; nand of wake and the undelayed state
xmp_pulse_d pulseb dlyb   vdd    vdd  sg13_lv_pmos  w=0.6u  l=2u     ; nand of wake and the undelayed state
xmn_pulse_w pulseb wake   pstack vss  sg13_lv_nmos  w=0.6u  l=2u     ; series pair
xmn_pulse_d pstack dlyb   vss    vss  sg13_lv_nmos  w=0.6u  l=2u     ; series pair
xmp_kick    kick   pulseb vdd    vdd  sg13_lv_pmos  w=0.6u  l=2u     ; inverter
xmn_kick    kick   pulseb vss    vss  sg13_lv_nmos  w=0.3u  l=2u     ; inverter
xmp_ready_d rtop   dlyb   vdd    vdd  sg13_lv_pmos  w=1.2u  l=2u     ; nor of the undelayed state and seed, series pair
xmp_ready_s ready  seed   rtop   vdd  sg13_lv_pmos  w=1.2u  l=2u     ; nor of the undelayed state and seed
xmn_ready_d ready  dlyb   vss    vss  sg13_lv_nmos  w=0.3u  l=2u     ; nor of the undelayed state and seed
xmn_ready_s ready  seed   vss    vss  sg13_lv_nmos  w=0.3u  l=2u     ; nor of the undelayed state and seed

.ends bluro_bias
