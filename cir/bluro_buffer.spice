* ============================================================================
* bluro_buffer.spice  ring output to CMOS clock, stop latch and mode control
* ============================================================================

.subckt bluro_buffer vdd vss en stby nbias inp inn kick ready clk on wake pd

* Ports: en and stby are the macro's pins. ready comes from the bias once
* the ring has left its seeded state, and kick goes to the bias's wake pulse
* sink below. on runs the bias, wake runs the tails and the nbias branch,
* and pd opens the core's load rail. All three follow the stop latch.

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
* Clock output
* ----------------------------------------------------------------------------
* clk is the ring's phase gated by the stop latch. The ring's phase drives
* nothing else that switches on every edge apart from two stack gates of
* the latch, whose outputs move only when its state changes.
xn1      ringb   starve  vss   vss   sg13_lv_nmos  w=0.3u  l=0.13u      ; small gate on the sink-limited falling edge of starve
xp1      ringb   starve  vdd   vdd   sg13_lv_pmos  w=0.6u  l=0.13u      ; twice xn1 to offset the lower hole mobility
xn2r     clk     ringb   vss   vss   sg13_lv_nmos  w=0.5u  l=0.13u      ; nor of ringb and held, drives one sg13g2_buf_4 input and 100 fF of wire
xn2h     clk     held    vss   vss   sg13_lv_nmos  w=0.5u  l=0.13u      ; nor of ringb and held
xp2h     clkp    held    vdd   vdd   sg13_lv_pmos  w=2u    l=0.13u      ; series pair at twice the width of the inverter it replaces
xp2r     clk     ringb   clkp  vdd   sg13_lv_pmos  w=2u    l=0.13u      ; series pair, ringb nearest clk for the clock edge

* ----------------------------------------------------------------------------
* Control gates
* ----------------------------------------------------------------------------
* Every gate from here on switches only at a change of mode. Each has 2 um
* gates, which give edges of a few ns: with minimum-length gates one
* transient in two to eight stopped ngspice on a too small timestep
* (Design failures, 9.2). Inverters are 0.3u/2u over 0.6u/2u, series
* pairs twice the width. Their gate and overlap leakage puts the
* power-down current over its row at fast (Design failures, 9.5).

* go = en and not stby, the run request
xpsb     stbyb   stby    vdd   vdd   sg13_lv_pmos  w=0.6u  l=2u     ; inverter
xnsb     stbyb   stby    vss   vss   sg13_lv_nmos  w=0.3u  l=2u     ; inverter
xpgo_e   gob     en      vdd   vdd   sg13_lv_pmos  w=0.6u  l=2u     ; nand of en and stbyb
xpgo_s   gob     stbyb   vdd   vdd   sg13_lv_pmos  w=0.6u  l=2u     ; nand of en and stbyb
xngo_e   gob     en      gos   vss   sg13_lv_nmos  w=0.6u  l=2u     ; series pair
xngo_s   gos     stbyb   vss   vss   sg13_lv_nmos  w=0.6u  l=2u     ; series pair
xpgo     go      gob     vdd   vdd   sg13_lv_pmos  w=0.6u  l=2u     ; inverter
xngo     go      gob     vss   vss   sg13_lv_nmos  w=0.3u  l=2u     ; inverter

* wake = go or not held: the tails run until the latch has taken a stop
xpwk_g   wake    gob     vdd   vdd   sg13_lv_pmos  w=0.6u  l=2u     ; nand of gob and held
xpwk_h   wake    held    vdd   vdd   sg13_lv_pmos  w=0.6u  l=2u     ; nand of gob and held
xnwk_g   wake    gob     wks   vss   sg13_lv_nmos  w=0.6u  l=2u     ; series pair
xnwk_h   wks     held    vss   vss   sg13_lv_nmos  w=0.6u  l=2u     ; series pair
xnwb     wakeb   wake    vss   vss   sg13_lv_nmos  w=0.3u  l=2u     ; inverter
xpwb     wakeb   wake    vdd   vdd   sg13_lv_pmos  w=0.6u  l=2u     ; inverter

* pd = not (en or run): once a stop with en low is taken the header opens
* and on stops the bias; in standby both stay on and wake alone stops the
* tails
xpon_e   onp     en      vdd   vdd   sg13_lv_pmos  w=1.2u  l=2u     ; nor of en and run, series pair
xpon_r   pd      run     onp   vdd   sg13_lv_pmos  w=1.2u  l=2u     ; nor of en and run, drives the header gate of about 70 fF
xnon_e   pd      en      vss   vss   sg13_lv_nmos  w=0.3u  l=2u     ; nor of en and run
xnon_r   pd      run     vss   vss   sg13_lv_nmos  w=0.3u  l=2u     ; nor of en and run
xpon     on      pd      vdd   vdd   sg13_lv_pmos  w=0.6u  l=2u     ; inverter
xnon     on      pd      vss   vss   sg13_lv_nmos  w=0.3u  l=2u     ; inverter

* ----------------------------------------------------------------------------
* Stop time-out
* ----------------------------------------------------------------------------
* A stalled ring gives no low phase, so a request that has stood for the
* time-out takes the stop anyway: 0.40 us at typical, 0.51 us at slow and
* 0.33 us at fast, within half the longest period at code 63 (0.30 us) and
* two periods at code 0 and fast (0.52 us). It follows the rppd and MIM
* corners, and go pulls the delay back at once.
xpreq    request go      vdd   vdd   sg13_lv_pmos  w=0.6u  l=2u     ; drives the time-out alone, so gob keeps its edges
xnreq    request go      vss   vss   sg13_lv_nmos  w=0.3u  l=2u     ; inverter
xrtime   request timer   vss         rppd          w=0.5u  l=745u       ; about 390 kOhm, with xctime 0.4 us to the inverter threshold
xctime   timer   vss                 cap_cmim      w=31.6u l=31.6u      ; 1.5 pF
xntime   timer   go      vss   vss   sg13_lv_nmos  w=0.6u  l=2u     ; clears the delay when the request goes
xptb     timeb   timer   vdd   vdd   sg13_lv_pmos  w=0.6u  l=2u     ; inverter, slow input only while a stop stands
xntb     timeb   timer   vss   vss   sg13_lv_nmos  w=0.3u  l=2u     ; inverter

* ----------------------------------------------------------------------------
* Stop latch
* ----------------------------------------------------------------------------
* held is the latch node, run its inverse, and a weak inverter from run
* keeps held. The set stack pulls held low only in a low phase of the
* ring with go and ready, and the clear stack pulls it high only in a low
* phase with the stop request, or after the time-out. So held moves only
* while clk is low: a stop ends a whole high phase and a wake is released
* at the start of a low one, once the ring has left its seeded state.
* Without ready the latch clears at once. Both stacks act on held itself:
* with a clear through the keeper held rose tens of ns late and cut a
* high phase to 9 ns.
xnset_r  held    ringb   sets1 vss   sg13_lv_nmos  w=0.6u  l=1u     ; set stack, in a low phase, shorter to keep ringb light
xnset_g  sets1   go      sets2 vss   sg13_lv_nmos  w=1.2u  l=2u     ; set stack, the run request
xnset_y  sets2   ready   vss   vss   sg13_lv_nmos  w=1.2u  l=2u     ; set stack, the ring has left its seed
xpclr_g  clrp    go      vdd   vdd   sg13_lv_pmos  w=1.2u  l=2u     ; clear stack, the stop request
xpclr_r  held    starve  clrp  vdd   sg13_lv_pmos  w=0.3u  l=0.5u   ; clear stack, in a low phase, small on the duty node starve
xpclr_t  held    timeb   clrp  vdd   sg13_lv_pmos  w=1.2u  l=2u     ; clear stack, or after the time-out
xpclr_y  held    ready   vdd   vdd   sg13_lv_pmos  w=0.6u  l=2u     ; clears at once without ready
xprun    run     held    vdd   vdd   sg13_lv_pmos  w=0.6u  l=2u     ; run is held inverted
xnrun    run     held    vss   vss   sg13_lv_nmos  w=0.3u  l=2u     ; run is held inverted
xphld    held    run     vdd   vdd   sg13_lv_pmos  w=0.15u l=8u     ; weak keeper, which the stacks overpower
xnhld    held    run     vss   vss   sg13_lv_nmos  w=0.15u l=8u     ; weak keeper

* ----------------------------------------------------------------------------
* Wake seed
* ----------------------------------------------------------------------------
* kick pulls the third stage's positive output below the ring's low level,
* which holds the ring in one state with its phase low until the pulse ends.
xkick    inp     kick    vss   vss   sg13_lv_nmos  w=0.15u l=5u         ; the start-up seed's sink, a few uA at full gate drive, above I_T

* ----------------------------------------------------------------------------
* Stopped holds
* ----------------------------------------------------------------------------
* With wake low nbias is at vss and the sink is off, so starve would float.
* xhold turns xpull off and xclamp grounds starve, which holds the ring's
* phase low.
xhold    drive   wake    vdd   vdd   sg13_lv_pmos  w=0.6u  l=2u     ; it only overrides the unbiased pair
xclamp   starve  wakeb   vss   vss   sg13_lv_nmos  w=0.6u  l=2u     ; xpull is already off when it acts

.ends
