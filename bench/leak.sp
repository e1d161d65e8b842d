bluro_trim leakage load with every switch off
* ============================================================================
* leak.sp  trim array off-switch leakage load
* ============================================================================
.include ../cir/bluro_trim.spice

* Each output of the ring swings about 0.12 V pp around vdd - 0.135 V, well
* short of I_T R_L, because a three-stage ring never settles between edges.
* That swing is used at every corner. The clamp conductance goes as 1/A and
* the ring swings wider at fast, so the figure errs on the safe side there.
.param swing = 0.12
.param level = {vdd - 0.135}
.param clock = 2.56e6
.param start = {swing/2}

* drive
vdrive  drive 0 dc {level} sin({level} {swing/2} {clock})
rsource drive out 1k
vcode   off   0 0

xarray out 0 off off off off off off bluro_trim

* Start every plate at the clamp level found on bit 0 in a first run, because
* bit 5 alone would need hundreds of microseconds to settle at fast.
.ic v(xarray.plate0)={start} v(xarray.plate1)={start} v(xarray.plate2)={start}
+   v(xarray.plate3)={start} v(xarray.plate4)={start} v(xarray.plate5)={start}

.option method=gear reltol=1e-4

.control
save v(out) i(vdrive) v(xarray.plate0)

* clamp level
tran 1n 19.53125u 0 2n
meas tran floor min v(xarray.plate0) from=17.96875u to=19.53125u
meas tran top   max v(out)           from=17.96875u to=19.53125u
meas tran foot  min v(out)           from=17.96875u to=19.53125u
let plate = floor + (top - foot)/2
set plate_start = $&plate
alterparam start = $plate_start
reset

* load over the last whole periods, measured by post.tcl
set wr_singlescale
set wr_vecnames
tran 1n 19.53125u 0 2n
let delivered = -i(vdrive)
wrdata leak.dat v(out) delivered
.endc
.end
