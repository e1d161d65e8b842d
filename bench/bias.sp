bias start-up from a supply ramp and from en, with the macro's tail load
* ============================================================================
* bias.sp  bias start-up after a 1 us ramp and after en
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* steady = 0: 1 us supply ramp from 1 us, en tied to the logic rail.
* steady = 1: supply up from the start, en low until 2 us. A ramp alone
* starts the loop through pbias lagging vdd, so only the en case shows that
* the start-up injects.
.param steady   = 0
.param rail0    = {steady * vdd}
.param en_start = {1u + steady * 1u}
.param en_rise  = {1u - steady * 0.99u}
vsupply   supply        0       pwl(0 {rail0} 1u {rail0} 2u {vdd})
rsupply   supply        vdd     10
vlogic    logic_supply  0       pwl(0 {rail0} 1u {rail0} 2u {vdd})
rlogic    logic_supply  vlogic  10
venable   en_in         0       pwl(0 0 {en_start} 0 {en_start + en_rise} {vdd})

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
xen       en  en_in  vlogic  0  sg13g2_buf_1
vibias    vdd  vdd_bias  0
xdut      vdd_bias  0  en  en  nbias  ncas  seed  kick  ready  bluro_bias

* ----------------------------------------------------------------------------
* Tail load
* ----------------------------------------------------------------------------
* Ring tails 1 to 3 with their cascodes, each loaded by a 40 kOhm half of a
* ring load, then the buffer tail and its starved-inverter sink
xr1       vdd  load1  0  rppd  w=2u  l=150u
xr2       vdd  top2   0  rppd  w=2u  l=150u
xr3       vdd  top3   0  rppd  w=2u  l=150u
xr4       vdd  drain4  0  rppd  w=2u  l=300u
xr5       vdd  drain5  0  rppd  w=2u  l=300u
vprobe    load1  top1  0
xc1       top1    ncas   foot1  0  sg13_lv_nmos  w=30u  l=0.5u  ng=3
xc2       top2    ncas   foot2  0  sg13_lv_nmos  w=30u  l=0.5u  ng=3
xc3       top3    ncas   foot3  0  sg13_lv_nmos  w=30u  l=0.5u  ng=3
xm1       foot1   nbias  0  0  sg13_lv_nmos  w=24u  l=8u  ng=3
xm2       foot2   nbias  0  0  sg13_lv_nmos  w=24u  l=8u  ng=3
xm3       foot3   nbias  0  0  sg13_lv_nmos  w=24u  l=8u  ng=3
xm4       drain4  nbias  0  0  sg13_lv_nmos  w=8u  l=8u
xm5       drain5  nbias  0  0  sg13_lv_nmos  w=3u  l=8u

* Ring seed sink
xrseed    vdd  sink  0  rppd  w=2u  l=600u
xmseed    sink  seed  0  0  sg13_lv_nmos  w=0.5u  l=0.13u

.option method=gear reltol=1e-4
.save i(vprobe) v(vdd) v(en) i(vibias) v(nbias) v(seed) v(xdut.pbias)

.control
set wr_singlescale
set wr_vecnames

* the supply and en columns mark the events for the settling measure
tran 10n 41u
wrdata ramp.dat i(vprobe) v(vdd) v(en)

alterparam steady = 1
reset
tran 10n 42u
wrdata enable.dat i(vprobe) v(vdd) v(en)

* Figures at the end of the en run
let last        = length(time) - 1
let ib_final_ua = i(vprobe)[last] * 1e6
let ibias_ua    = i(vibias)[last] * 1e6
let nbias_v     = v(nbias)[last]
let seed_v      = v(seed)[last]
let headroom_v  = v(xdut.pbias)[last] - v(nbias)[last]
echo "ib_final_ua = $&ib_final_ua"
echo "ibias_ua = $&ibias_ua"
echo "nbias_v = $&nbias_v"
echo "seed_v = $&seed_v"
echo "headroom_v = $&headroom_v"
.endc

.end
