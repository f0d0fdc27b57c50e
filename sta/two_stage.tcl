# ----------------------------------------------------------------------------
# two_stage.tcl  driving-stage arrival on a two-cell path
# ----------------------------------------------------------------------------

# Settings
set required {OGIVE_LIB OGIVE_VERILOG OGIVE_SLEW OGIVE_WIRE_LOAD OGIVE_OUTPUT_LOAD}
set top      two_stage
set digits   6

foreach name $required {
  if {![info exists env($name)] || $env($name) eq ""} {
    puts stderr "two_stage: $name is not set"
    exit 1
  }
}
foreach name {OGIVE_LIB OGIVE_VERILOG} {
  if {![file readable $env($name)]} {
    puts stderr "two_stage: cannot read $name file $env($name)"
    exit 1
  }
}

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

sta::redirect_string_begin
set read_status [catch {
  read_liberty $env(OGIVE_LIB)
  read_verilog $env(OGIVE_VERILOG)
  link_design $top
} read_error]
set read_log [sta::redirect_string_end]
puts -nonewline $read_log
if {$read_status} {
  puts stderr "two_stage: reading the inputs stopped: $read_error"
  exit 1
}
if {[regexp -line {^(Warning|Error)} $read_log]} {
  puts stderr "two_stage: OpenSTA reported problems while reading the inputs"
  exit 1
}

# Slews and loads are given in ns and pF whatever units the library uses.
set_cmd_units -time ns -capacitance pF

set_input_delay      0 [get_ports in]
set_input_transition $env(OGIVE_SLEW)        [get_ports in]
set_load             $env(OGIVE_WIRE_LOAD)   [get_nets drive]
set_load             $env(OGIVE_OUTPUT_LOAD) [get_ports out]
set_delay_calculator dmp_ceff_elmore

# ----------------------------------------------------------------------------
# Arrivals
# ----------------------------------------------------------------------------

# get_property on a pin arrival crashes OpenSTA 3.1.0, so the arrival is read
# from the points of the single unconstrained path through the receiving pin.
proc receiver_arrival {edge} {
  set paths [find_timing_paths -unconstrained -${edge}_from [get_ports in] \
               -through [get_pins receiver/A] -path_delay max]
  if {[llength $paths] != 1} {
    return ""
  }
  foreach point [get_property [lindex $paths 0] points] {
    if {[get_full_name [get_property $point pin]] eq "receiver/A"} {
      return [get_property $point arrival]
    }
  }
  return ""
}

report_net -digits $digits drive
report_dcalc -from driver/A -to [get_pins driver/* -filter "direction == output"] -digits $digits

set status 0
foreach edge {rise fall} {
  set arrival [receiver_arrival $edge]
  if {$arrival eq "" || ![string is double -strict $arrival]} {
    puts stderr "two_stage: no arrival at receiver/A for input $edge"
    set status 1
    continue
  }
  puts [format "arrival %s %.*f" $edge $digits $arrival]
}
exit $status
