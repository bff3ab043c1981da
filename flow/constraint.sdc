source /opt/signoff/sdc.tcl

set ref_period 1000.0
set osc_period [expr {1000.0 / 7.0}]
set serial_period 100.0

# clocks
create_clock -name clk_ref -period $ref_period [get_ports clk_ref]
create_clock -name sclk -period $serial_period [get_ports sclk]

# osc_clk is counted on both edges, so fall at the 45% end of the squarer's
# duty range; a path from a rising to a falling edge then gets the shorter half.
# The single counter has osc_clk, the pair counter osc_clk_a and osc_clk_b.
set osc_clocks {}
foreach osc_port {osc_clk osc_clk_a osc_clk_b} {
    if {[llength [get_ports -quiet $osc_port]] == 0} continue
    create_clock -name $osc_port -period $osc_period \
        -waveform [list 0.0 [expr {0.45 * $osc_period}]] [get_ports $osc_port]
    lappend osc_clocks $osc_port
}
if {[llength $osc_clocks] == 0} {
    error "the design has no osc_clk port"
}

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# the reference, the oscillator and the host's read clock have no phase
# relation; every crossing passes a synchroniser or reads a register that
# holds still while it is read
set clock_groups [list -group [get_clocks clk_ref]]
foreach osc_clock $osc_clocks {
    lappend clock_groups -group [get_clocks $osc_clock]
}
lappend clock_groups -group [get_clocks sclk]
set_clock_groups -asynchronous {*}$clock_groups

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# reference domain ports
set ref_inputs [get_ports {rst_n start gate_cycles[*] cs_n}]
set ref_outputs [get_ports {busy ready overflow* no_clock*}]
set ref_budget [at_mean_arrival clk_ref]

set_input_delay {*}$ref_budget -max [expr {0.2 * $ref_period}] $ref_inputs
set_input_delay {*}$ref_budget -min 0.0 $ref_inputs
set_output_delay {*}$ref_budget -max [expr {0.2 * $ref_period}] $ref_outputs
set_output_delay {*}$ref_budget -min 0.0 $ref_outputs

# serial output, launched on the falling edge of sclk and read on the rising one
set serial_budget [at_mean_arrival sclk]

set_output_delay {*}$serial_budget -max [expr {0.2 * $serial_period}] [get_ports sdo]
set_output_delay {*}$serial_budget -min 0.0 [get_ports sdo]
