BLURO tail and cascode saturation margin over the ring's swing
* ============================================================================
* margin.sp  tail and cascode saturation margin in the ring
* ============================================================================
* The drawn core hides the devices' operating points, so this ring and its
* loads are schematics, at code 63, where the outputs swing the most.

.include ../cir/bluro_ring.spice
.include ../cir/bluro_load.spice

* ----------------------------------------------------------------------------
* Bias, ring and loads
* ----------------------------------------------------------------------------
vsupply vdd  0 {vdd}
venable en   0 {vdd}
vcode   code 0 {vdd}
xbias   vdd 0 en en nbias ncas seed kick ready bluro_bias
xring   vdd 0 nbias ncas seed o1p o1n o2p o2n o3p o3n bluro_ring
xload1  o1p 0 code code code code code code bluro_load
xload2  o1n 0 code code code code code code bluro_load
xload3  o2p 0 code code code code code code bluro_load
xload4  o2n 0 code code code code code code bluro_load
xload5  o3p 0 code code code code code code bluro_load
xload6  o3n 0 code code code code code code bluro_load

* Ring started unbalanced to save settling
.ic v(o3p)={vdd-0.23} v(o3n)={vdd-0.33}

.tran 1n 7u 0 3n

.control
set wr_singlescale
set wr_vecnames
save o3p o3n xring.xstage1.foot xring.xstage1.tail @n.xring.xstage1.xtail.nsg13_lv_nmos[vdss] @n.xring.xstage1.xcas.nsg13_lv_nmos[vdss] xring.xstage2.foot xring.xstage2.tail @n.xring.xstage2.xtail.nsg13_lv_nmos[vdss] @n.xring.xstage2.xcas.nsg13_lv_nmos[vdss] xring.xstage3.foot xring.xstage3.tail @n.xring.xstage3.xtail.nsg13_lv_nmos[vdss] @n.xring.xstage3.xcas.nsg13_lv_nmos[vdss]
run
let ring = v(o3p) - v(o3n)
wrdata margin.dat ring v(xring.xstage1.foot) v(xring.xstage1.tail) @n.xring.xstage1.xtail.nsg13_lv_nmos[vdss] @n.xring.xstage1.xcas.nsg13_lv_nmos[vdss] v(xring.xstage2.foot) v(xring.xstage2.tail) @n.xring.xstage2.xtail.nsg13_lv_nmos[vdss] @n.xring.xstage2.xcas.nsg13_lv_nmos[vdss] v(xring.xstage3.foot) v(xring.xstage3.tail) @n.xring.xstage3.xtail.nsg13_lv_nmos[vdss] @n.xring.xstage3.xcas.nsg13_lv_nmos[vdss]
.endc

.end
