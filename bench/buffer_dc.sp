bluro_buffer dc transfer with ring-level inputs
* ============================================================================
* buffer_dc.sp  buffer transfer across the ring's differential swing
* ============================================================================

* The second cut's ring outputs swing about 0.23 V and centre about 0.29 V
* below the rail (schematic macro at typical, code 0).
.param swing = 0.23
.param common = {vdd - 0.29}

* supply and enable
vsup   vdd    0      {vdd}
ven    en     0      {vdd}

* bias
xbias  vdd    0      en     en     nbias  ncas   seed   kick   ready  bluro_bias

* ring-level inputs
vcm    cm     0      {common}
vdiff  diff   0      0
einp   srcp   cm     diff   0      0.5
einn   srcn   cm     diff   0      -0.5
rp     srcp   inp    40k
rn     srcn   inn    40k

* buffer and clk load
xdut   vdd    0      en     0      nbias  inp    inn    kick   ready  clk    on     wake   pd     bluro_buffer
xload  out    clk    vdd    0      sg13g2_buf_4
xwire  clk    0      cparasitic c=100f

.option method=gear reltol=1e-4

.control
save v(vdd) v(clk) v(xdut.starve) v(xdut.drive) v(xdut.mirror) v(xdut.tail)

* transfer sweep
set wr_singlescale
set wr_vecnames
dc vdiff -0.21 0.21 1m
wrdata transfer.dat v(xdut.starve) v(vdd)

* pair headroom at the crossing, both halves
op
let vds_mirror = v(xdut.mirror) - v(xdut.tail)
let vds_drive  = v(xdut.drive) - v(xdut.tail)
echo "pair_vds_v = $&vds_mirror"
echo "pair_vds_v = $&vds_drive"
.endc

.end
