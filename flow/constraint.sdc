# ==============================================================================
# constraint.sdc : clocks, derates and port budgets of the controller
# ==============================================================================
# inputs = {rst, clk1, clk2, hi, lo}, outputs = {track, valid, code[9:0]}.
# Every register acts on a falling edge.  The flow reads this file again once
# the clock tree is built, with clock_tree_built set.

current_design controller

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------
# Two phases of one 5 MHz clock, clk2 half a period after clk1.
set clk_period 200.0

create_clock -name clk1 -period $clk_period -waveform {2 98}    [get_ports {inputs[3]}]
create_clock -name clk2 -period $clk_period -waveform {102 198} [get_ports {inputs[2]}]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]                    ;# pF, a standard-cell gate and its wire

# ------------------------------------------------------------------------------
# Comparator decisions
# ------------------------------------------------------------------------------
# hi and lo change after the strobe that follows either clock's falling edge
# and settle well within a quarter period.  The least delay is taken as zero,
# since the strobe may follow the edge at once.
set decisions [get_ports {inputs[1] inputs[0]}]

set_input_delay -clock clk1 -clock_fall -max 50.0 $decisions
set_input_delay -clock clk1 -clock_fall -min 0.0  $decisions
set_input_delay -clock clk2 -clock_fall -max 50.0 -add_delay $decisions
set_input_delay -clock clk2 -clock_fall -min 0.0  -add_delay $decisions

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------
# track comes from clk2's registers, valid and code from clk1's.  Each is
# budgeted against the next falling edge of the clock that launches it.
set_output_delay -clock clk2 -clock_fall -max 20.0 [get_ports {outputs[11]}]
set_output_delay -clock clk2 -clock_fall -min 0.0  [get_ports {outputs[11]}]
set_output_delay -clock clk1 -clock_fall -max 20.0 [get_ports {outputs[10] outputs[9] outputs[8] outputs[7] outputs[6] outputs[5] outputs[4] outputs[3] outputs[2] outputs[1] outputs[0]}]
set_output_delay -clock clk1 -clock_fall -min 0.0  [get_ports {outputs[10] outputs[9] outputs[8] outputs[7] outputs[6] outputs[5] outputs[4] outputs[3] outputs[2] outputs[1] outputs[0]}]

# ------------------------------------------------------------------------------
# Reset
# ------------------------------------------------------------------------------
# rst is asynchronous to both clocks.  Its release keeps a bound of a tenth
# of the period to every register, with no hold check against either clock.
set reset [get_ports {inputs[4]}]

set_max_delay 20.0 -ignore_clock_latency -from $reset
set_false_path -hold -from $reset
