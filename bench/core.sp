BLURO extracted core trim step at codes 31 and 32
* ============================================================================
* core.sp  drawn core between schematic bias and buffer, codes 31 and 32
* ============================================================================

* Only the core is drawn, so the bias and buffer come in as schematics.
.include bench/macro.spice
.include cir/bluro_bias.spice
.include cir/bluro_buffer.spice

vsupply supply 0 {vdd}
vlogic  logic  0 {vdd}
venable en_in  0 {vdd}
vstandby stby_in 0 0

* Ring started unbalanced to save settling; post.tcl counts a run only once
* the ring amplitude has settled.
* The stop latch and the seed latch start in their run states, which an
* operating point that sets only the ring's outputs reaches slowly or not
* at all (Design failures, 10.5).
.ic v(xdut.outp)={vdd-0.23} v(xdut.outn)={vdd-0.33} v(xdut.xbuffer.held)=0 v(xdut.xbias.run)={vdd}

* Sixteen periods of the code, so that an array whose code 31 loads the ring
* like code 63 still settles for ten periods and gives its step.
.tran 1n {frequency_stop * 16 / 13} 0 3n

.control
set codes  = ( 31 32 )
set prefix = code
set extra  = (  )
source bench/runs.control
.endc

.end
