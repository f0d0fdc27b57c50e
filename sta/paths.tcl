# ----------------------------------------------------------------------------
# paths.tcl  timed path of a sample design on one corner library
# ----------------------------------------------------------------------------
# Environment: OGIVE_LIB, OGIVE_VERILOG, OGIVE_TOP, OGIVE_SPEF, OGIVE_LAUNCH,
# OGIVE_CLOCKED (1 when the launching port is the clock), OGIVE_ENDPOINT,
# OGIVE_TRANSITION (ns), OGIVE_LOAD (pF), OGIVE_CALCULATOR and OGIVE_OUT,
# the report prefix that gains _rise.txt and _fall.txt.
foreach name {OGIVE_LIB OGIVE_VERILOG OGIVE_TOP OGIVE_SPEF OGIVE_LAUNCH OGIVE_CLOCKED
              OGIVE_ENDPOINT OGIVE_TRANSITION OGIVE_LOAD OGIVE_CALCULATOR OGIVE_OUT} {
  if {![info exists ::env($name)]} {
    puts "paths.tcl: $name is not set"
    exit 1
  }
}

read_liberty $::env(OGIVE_LIB)
read_verilog $::env(OGIVE_VERILOG)
link_design $::env(OGIVE_TOP)
read_spef $::env(OGIVE_SPEF)

# ----------------------------------------------------------------------------
# constraints
# ----------------------------------------------------------------------------
set launch [get_ports $::env(OGIVE_LAUNCH)]
if {$::env(OGIVE_CLOCKED)} {
  create_clock -name clock -period 10 $launch
  set_propagated_clock [all_clocks]
  set data_inputs [lsearch -all -inline -not [all_inputs] $launch]
} else {
  create_clock -name clock -period 10
  set data_inputs [all_inputs]
}
foreach port $data_inputs {
  set_input_delay 0 -clock clock $port
}
if {[llength [all_outputs]] > 0} {
  set_output_delay 0 -clock clock [all_outputs]
  set_load $::env(OGIVE_LOAD) [all_outputs]
}
set_input_transition $::env(OGIVE_TRANSITION) [all_inputs]
set_delay_calculator $::env(OGIVE_CALCULATOR)

# ----------------------------------------------------------------------------
# reports
# ----------------------------------------------------------------------------
set endpoint $::env(OGIVE_ENDPOINT)
if {[string first / $endpoint] >= 0} {
  set target [get_pins $endpoint]
} else {
  set target [get_ports $endpoint]
}
foreach edge {rise fall} {
  report_checks -unconstrained -path_delay max -${edge}_to $target \
    -fields {slew cap input_pins} -format full_clock_expanded -digits 5 \
    > $::env(OGIVE_OUT)_${edge}.txt
}
