BLURO period jitter estimate from delay cell noise
* ============================================================================
* jitter.sp  delay cell noise at its crossing and the ring's slope
* ============================================================================
* ngspice devices are silent in transient, so the period jitter is an
* estimate: the delay cell's output noise from .noise at its crossing point,
* over the ring's crossing slope from a transient, for six crossings a period.

.include bench/macro.spice

* The lone delay cell and its loads are schematics, whatever the core's view.
.include ../cir/bluro_ring.spice
.include ../cir/bluro_load.spice

* ----------------------------------------------------------------------------
* Delay cell at its crossing, loaded as in the ring at code 27
* ----------------------------------------------------------------------------
vcell    cell_vdd 0 {vdd}
vcell_en cell_en  0 {vdd}
xcbias   cell_vdd 0 cell_en cell_en cell_nbias cell_ncas cell_seed cell_kick cell_ready bluro_bias
xcross   cell_vdd 0 cell_nbias cell_ncas level_n level_p level_p level_n bluro_stage
vnoise   cell_inp level_p 0 ac 1
xcell    cell_vdd 0 cell_nbias cell_ncas cell_inp level_p cell_outp cell_outn bluro_stage
xnext    cell_vdd 0 cell_nbias cell_ncas cell_outp cell_outn next_p next_n bluro_stage
vcode_on code_on 0 {vdd}
xload_p  cell_outp 0 code_on code_on 0 code_on code_on 0 bluro_load
xload_n  cell_outn 0 code_on code_on 0 code_on code_on 0 bluro_load

* ----------------------------------------------------------------------------
* Whole macro at code 27 for the slope
* ----------------------------------------------------------------------------
* The macro's rails stay at 0 V for the noise analysis, whose operating
* point would otherwise have to solve the balanced ring.
.param macro_on = 0
vsupply  supply 0 {macro_on * vdd}
vlogic   logic  0 {macro_on * vdd}
venable  en_in  0 {macro_on * vdd}
vstandby stby_in 0 0
.ic v(xdut.outp)={vdd-0.23} v(xdut.outn)={vdd-0.33} v(xdut.xbuffer.held)=0 v(xdut.xbias.run)={vdd}

.control
set wr_singlescale
set wr_vecnames

noise v(cell_outp, cell_outn) vnoise dec 20 1k 10G
setplot noise1
wrdata noise.dat onoise_spectrum

alterparam code = 27
alterparam macro_on = 1
reset
save xdut.outp xdut.outn
tran 1n 8u 0 2n
let ring = v(xdut.outp) - v(xdut.outn)
wrdata ring.dat ring
.endc

.end
