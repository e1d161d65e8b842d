bluro_buffer dc transfer with ring-level inputs
* ============================================================================
* buffer_dc.sp  buffer transfer across the ring's differential swing
* ============================================================================

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param swing = 0.21
.param common = {vdd - swing/2}

* supply and enable
vsup   vdd    0      {vdd}
ven    en     0      {vdd}

* bias
xbias  vdd    0      en     nbias  seed   bluro_bias

* ring-level inputs
vcm    cm     0      {common}
vdiff  diff   0      0
einp   srcp   cm     diff   0      0.5
einn   srcn   cm     diff   0      -0.5
rp     srcp   inp    40k
rn     srcn   inn    40k

* buffer and clk load
xdut   vdd    0      en     nbias  inp    inn    clk    bluro_buffer
xload  out    clk    vdd    0      sg13g2_buf_4
xwire  clk    0      cparasitic c=100f

.option method=gear reltol=1e-4

.control
save v(vdd) v(clk) v(xdut.starve) v(xdut.drive) v(xdut.mirror) v(xdut.tail)

* transfer sweep
dc vdiff -0.21 0.21 1m
let supply  = v(vdd)[0]
let out_pct = 100*v(xdut.starve)/supply
let clk_pct = 100*v(clk)/supply
let out_min = vecmin(out_pct)
let out_max = vecmax(out_pct)
let clk_min = vecmin(clk_pct)
let clk_max = vecmax(clk_pct)
echo "out_min_pct = $&out_min"
echo "out_max_pct = $&out_max"
echo "clk_min_pct = $&clk_min"
echo "clk_max_pct = $&clk_max"

* pair headroom at the crossing
op
let vds_mirror = v(xdut.mirror) - v(xdut.tail)
let vds_drive  = v(xdut.drive) - v(xdut.tail)
let pair_vds   = vds_mirror
if vds_drive < vds_mirror
  let pair_vds = vds_drive
end
echo "pair_vds_v = $&pair_vds"
.endc

.end
