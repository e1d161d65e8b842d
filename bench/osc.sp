BLURO whole macro oscillating at codes 4 and 59
* ============================================================================
* osc.sp  whole macro at codes 4 and 59, supply current
* ============================================================================

.include bench/macro.spice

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

.tran 1n {frequency_stop} 0 3n

.control
set codes  = ( 4 59 )
set prefix = code
set extra  = ( i(vsupply) )
source bench/runs.control
.endc

.end
