bluro_stage small-signal gain at its crossing point
* ============================================================================
* gain.sp  delay cell gain at its crossing point
* ============================================================================
.include ../cir/bluro_ring.spice

* supply and bias
vsupply vdd 0 {vdd}
venable en  0 {vdd}
xbias   vdd 0 en en nbias ncas seed kick ready bluro_bias

* A replica stage with its outputs fed back crossed to its inputs settles
* at the balance point, which sets the common level of the stage under test.
xcross  vdd 0 nbias ncas level_n level_p level_p level_n bluro_stage

* +/-1 mV on one input about the crossing, the stage loaded by a next stage
vinp    inp level_p 0
xstage  vdd 0 nbias ncas inp level_p outp outn bluro_stage
xnext   vdd 0 nbias ncas outp outn next_p next_n bluro_stage

.control
set wr_singlescale
set wr_vecnames
dc vinp -1m 1m 2m
let seed_level = v(seed)[0]
let crossing = v(level_p)[0]
let output = v(outp) - v(outn)

* An operating point with the start-up still armed carries its injected
* current, so it writes no data and gives no figure.
if seed_level > 0.1
  echo "gain bench: bias start-up armed at the operating point, no figure"
else
  echo "crossing_v = $&crossing"
  wrdata gain.dat output
end
.endc
.end
