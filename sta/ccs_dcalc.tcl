# ----------------------------------------------------------------------------
# ccs_dcalc.tcl  CCS delay calculation on one net
# ----------------------------------------------------------------------------

# Settings
set sta_dir        [file dirname [file normalize [info script]]]
set input_slew     0.05
set reference_calc dmp_ceff_elmore
set ccs_calcs      {ccs_ceff prima}
set min_difference 1e-4   ;# ns

# Library under test
if {![info exists env(OGIVE_LIB)] || $env(OGIVE_LIB) eq ""} {
  puts stderr "ccs_dcalc: OGIVE_LIB is not set. Set it to the Liberty file under test."
  exit 1
}
set lib_file $env(OGIVE_LIB)
if {![file readable $lib_file]} {
  puts stderr "ccs_dcalc: cannot read OGIVE_LIB file $lib_file"
  exit 1
}

proc load_design {} {
  global lib_file sta_dir input_slew
  read_liberty $lib_file
  read_verilog [file join $sta_dir ccs_net.v]
  link_design ccs_net
  read_spef [file join $sta_dir ccs_net.spef]
  set_input_transition $input_slew [get_ports in]
}

proc driver_output {} {
  return [get_full_name [get_pins -of_objects [get_cells driver] \
                           -filter "direction == output"]]
}

# ----------------------------------------------------------------------------
# Report child
# ----------------------------------------------------------------------------

# report_dcalc under ccs_ceff crashes OpenSTA 3.1.0 on an arc with parasitics,
# so every report_dcalc runs in a child sta that only prints the reports.
if {[info exists env(OGIVE_DCALC_CALC)]} {
  load_design
  set_delay_calculator $env(OGIVE_DCALC_CALC)
  set driver_pin [driver_output]
  foreach {from to} [list driver/A $driver_pin $driver_pin receiver/A] {
    puts "report_dcalc -from $from -to $to"
    report_dcalc -from $from -to $to -digits 4
  }
  exit 0
}

proc run_report_child {calc} {
  global env
  set env(OGIVE_DCALC_CALC) $calc
  set status [catch {exec [info nameofexecutable] -no_init -no_splash -exit \
                        [file normalize [info script]] 2>@1} output options]
  unset env(OGIVE_DCALC_CALC)
  puts $output
  if {$status} {
    puts "report_dcalc run for $calc ended abnormally ([dict get $options -errorcode])"
  }
}

# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

proc measure {} {
  set driver_pin [driver_output]
  set gate [get_timing_edges -from driver/A -to $driver_pin]
  set wire [get_timing_edges -from $driver_pin -to receiver/A]
  set values [dict create]
  foreach min_max {min max} {
    foreach rf {rise fall} {
      set suffix ${min_max}_$rf
      dict set values $suffix gate_delay    [get_property $gate delay_$suffix]
      dict set values $suffix driver_slew   [get_property [get_pins $driver_pin] slew_$suffix]
      dict set values $suffix wire_delay    [get_property $wire delay_$suffix]
      dict set values $suffix receiver_slew [get_property [get_pins receiver/A] slew_$suffix]
    }
  }
  return $values
}

proc print_values {calc values} {
  foreach rf {rise fall} {
    set row [dict get $values max_$rf]
    puts [format "%-16s %-5s %11.4f %12.4f %11.4f %14.4f" $calc $rf \
            [dict get $row gate_delay] [dict get $row driver_slew] \
            [dict get $row wire_delay] [dict get $row receiver_slew]]
  }
}

# ----------------------------------------------------------------------------
# Read inputs
# ----------------------------------------------------------------------------

sta::redirect_string_begin
set read_status [catch load_design read_error]
set read_log [sta::redirect_string_end]
puts -nonewline $read_log
if {$read_status} {
  puts "FAIL: reading the inputs stopped: $read_error"
  exit 1
}
if {[regexp -line {^Warning} $read_log]} {
  puts "FAIL: OpenSTA printed warnings while reading the inputs"
  exit 1
}

# Both CCS calculators take the supply voltage from a voltage_map entry named
# exactly VDD and stop with an error when it is missing.
if {![sta::liberty_supply_exists VDD]} {
  puts "FAIL: $lib_file has no voltage_map named VDD, so ccs_ceff and prima cannot run"
  exit 1
}

set driver_pin  [driver_output]
set driver_cell [get_property [get_cells driver] ref_name]

# ----------------------------------------------------------------------------
# NLDM reference
# ----------------------------------------------------------------------------

set_delay_calculator $reference_calc
set results($reference_calc) [measure]

# ----------------------------------------------------------------------------
# CCS calculators
# ----------------------------------------------------------------------------

set failures {}
foreach calc $ccs_calcs {
  puts "\n==== $calc: report_dcalc"
  run_report_child $calc

  set_delay_calculator $calc
  sta::set_debug ccs_dcalc 1
  sta::set_debug prima 1
  sta::redirect_string_begin
  set results($calc) [measure]
  set trace [sta::redirect_string_end]
  sta::set_debug ccs_dcalc 0
  sta::set_debug prima 0
  puts "\n==== $calc: delay calculation trace"
  puts -nonewline $trace

  # Proof: the trace line "ccs_dcalc: <cell> ^|v" appears only when the calculator takes the
  # output_current waveforms, and an NLDM fallback would equal dmp_ceff_elmore exactly.
  foreach rf {rise fall} edge_mark {{\^} v} {
    set pattern "^(ccs_dcalc|prima): $driver_cell $edge_mark"
    if {![regexp -line -- $pattern $trace]} {
      lappend failures "$calc $rf: no CCS trace line for $driver_cell"
    }
    foreach min_max {min max} {
      set row [dict get $results($calc) ${min_max}_$rf]
      if {[dict get $row gate_delay] <= 0.0 || [dict get $row driver_slew] <= 0.0} {
        lappend failures "$calc $min_max $rf: invalid gate delay or driver slew"
      }
    }
    set ccs_delay  [dict get $results($calc) max_$rf gate_delay]
    set nldm_delay [dict get $results($reference_calc) max_$rf gate_delay]
    if {abs($ccs_delay - $nldm_delay) < $min_difference} {
      lappend failures "$calc $rf: gate delay equals the $reference_calc value"
    }
  }
}

# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

# report_dcalc skips wire arcs, so the net arc is taken from the timing edge.
puts "\n==== $driver_pin to receiver/A, max corner (ns)"
puts [format "%-16s %-5s %11s %12s %11s %14s" calculator edge \
        gate_delay driver_slew wire_delay receiver_slew]
foreach calc [concat $reference_calc $ccs_calcs] {
  print_values $calc $results($calc)
}

if {[llength $failures] > 0} {
  puts ""
  foreach failure $failures {
    puts "FAIL: $failure"
  }
  exit 1
}
puts "\nPASS: ccs_ceff and prima used the CCS data of $driver_cell"
exit 0
