# ============================================================================
# constraint.sdc  timing constraints of the trim FSM
# ============================================================================

current_design bluro_trim

# A renamed port would otherwise leave its constraints silently unapplied.
foreach port {clk rst_n start reference load code_in[0] trim[0] done fail} {
    if {[llength [get_ports -quiet $port]] == 0} {
        error "constraint.sdc: no port $port in bluro_trim"
    }
}

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
# Code 0 at the fast corner runs near 257 ns, and the period below leaves
# margin over it.
set clk_period 200
create_clock -name clk -period $clk_period [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
set io_delay [expr {0.2 * $clk_period}]
set inputs   [get_ports {load code_in[*]}]
set outputs  [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 $outputs

set_input_delay  -clock clk -max $io_delay $inputs
set_input_delay  -clock clk -min 0         $inputs
set_output_delay -clock clk -max $io_delay $outputs
set_output_delay -clock clk -min 0         $outputs

# ----------------------------------------------------------------------------
# Asynchronous inputs
# ----------------------------------------------------------------------------
# REF and start come from the tester and rst_n from outside the clock
# domain, and each enters its own two-flop synchroniser. Only the wire to
# the first stage is bounded, and it has no hold or removal check.
set asynchronous [get_ports {reference start rst_n}]
set_input_delay -clock clk 0 $asynchronous
set_max_delay 20 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous
