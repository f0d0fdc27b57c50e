# ----------------------------------------------------------------------------
# one_stage.tcl  rising input of one_stage at a set slew and load
# ----------------------------------------------------------------------------
read_liberty $::env(OGIVE_LIB)
read_verilog $::env(OGIVE_VERILOG)
link_design one_stage

create_clock -name clock -period 10
set_input_delay 0 -clock clock [get_ports A]
set_output_delay 0 -clock clock [get_ports Y]
set_input_transition $::env(OGIVE_SLEW) [get_ports A]
set_load $::env(OGIVE_LOAD) [get_ports Y]
set_delay_calculator dmp_ceff_elmore

report_checks -path_delay max -fall_to [get_ports Y] -fields {slew cap input_pins} -digits 5
