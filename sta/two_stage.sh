#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# two_stage.sh  driving-stage delay, OpenSTA against ngspice
# ----------------------------------------------------------------------------
set -uo pipefail

if [ $# -ne 2 ]; then
  echo "usage: bash sta/two_stage.sh BUILD_DIR OUT_FILE" >&2
  exit 2
fi

repo=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
build=$(cd "$1" && pwd) || exit 2
out_file=$2
work=$build/two_stage
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
corners="fresh age1y age10y"
kits="sky130hd ihp-sg13g2"
wire_load=0.005       # pF
output_load=0.020     # pF
start_time=0.1        # ns, input edge start
stop_time=2.0         # ns
step=1e-12            # s
temperature=25

# Each slew is a point of the driver's own index_1, so OpenSTA does not
# interpolate across input transition on the driving stage.
kit_settings() {
  case $1 in
    sky130hd)
      libname=sky130_fd_sc_hd__tt_025C_1v80
      prefix=sky130_fd_sc_hd__
      driver_name=inv_1
      receiver_name=clkinv_8
      vdd=1.8
      power_pins="VPWR VPB"
      ground_pins="VGND VNB"
      slew=0.122474
      pdk=sky130A
      models=".lib \"$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice\" tt"
      spiceinit=""
      ;;
    ihp-sg13g2)
      libname=sg13g2_stdcell_typ_1p20V_25C
      prefix=sg13g2_
      driver_name=inv_1
      receiver_name=buf_8
      vdd=1.2
      power_pins="VDD"
      ground_pins="VSS"
      slew=0.0966
      pdk=ihp-sg13g2
      models=".lib cornerMOSlv.lib mos_tt"
      spiceinit="$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit"
      ;;
  esac
  driver=$prefix$driver_name
  receiver=$prefix$receiver_name
}

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
fail() {
  echo "two_stage: $*" >&2
  status=1
}

# library-level attribute, read before the first cell
lib_attribute() {
  awk -v name="$2" '
    $1 == "cell" { exit }
    $1 == name && $2 == ":" { value = $3; gsub(/[;"]/, "", value); print value; exit }
  ' "$1"
}

# rise_capacitance or fall_capacitance of one pin of one cell
pin_attribute() {
  awk -v cell="(\"$2\")" -v pin="(\"$3\")" -v name="$4" '
    $1 == "cell" { in_cell = ($2 == cell) }
    in_cell && $1 == "pin" { in_pin = ($2 == pin) }
    in_cell && in_pin && $1 == name { value = $3; gsub(/;/, "", value); print value; exit }
  ' "$1"
}

subckt_ports() {
  awk -v cell="$2" 'tolower($1) == ".subckt" && $2 == cell { $1 = ""; $2 = ""; print; exit }' "$1"
}

# the one port that is neither A nor a supply
output_port() {
  local port found=""
  for port in $1; do
    case " A $power_pins $ground_pins " in
      *" $port "*) ;;
      *) found="$found $port" ;;
    esac
  done
  set -- $found
  [ $# -eq 1 ] && echo "$1"
}

# port list of an instance in netlist order, on the nets given
spice_nets() {
  local ports=$1 input_net=$2 output_net=$3 port nets=""
  for port in $ports; do
    case " $power_pins $ground_pins " in
      *" $port "*) nets="$nets ${port,,}" ;;
      *) if [ "$port" = A ]; then nets="$nets $input_net"; else nets="$nets $output_net"; fi ;;
    esac
  done
  echo $nets
}

calc() {
  awk "BEGIN { printf \"%.9g\", $1 }"
}

# straight ramp from the library's own slew thresholds and derate
ramp() {
  local lib=$1 edge=$2 lower upper derate
  lower=$(lib_attribute "$lib" slew_lower_threshold_pct_$edge)
  upper=$(lib_attribute "$lib" slew_upper_threshold_pct_$edge)
  derate=$(lib_attribute "$lib" slew_derate_from_library)
  [ -n "$lower" ] && [ -n "$upper" ] && [ -n "$derate" ] || return 1
  calc "$slew * $derate / (($upper - $lower) / 100)"
}

meas_value() {
  awk -v name="$2" '$1 == name && $2 == "=" { print $3; exit }' "$1"
}

is_number() {
  [[ $1 =~ ^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$ ]]
}

# ----------------------------------------------------------------------------
# Runs of one corner
# ----------------------------------------------------------------------------
write_deck() {
  local supplies="" pin edge_start rise_end fall_end
  for pin in $power_pins; do
    supplies+="Vsupply_${pin,,} ${pin,,} 0 $vdd"$'\n'
  done
  for pin in $ground_pins; do
    supplies+="Vsupply_${pin,,} ${pin,,} 0 0"$'\n'
  done
  edge_start=$(calc "$start_time * 1e-9")
  rise_end=$(calc "($start_time + $ramp_rise) * 1e-9")
  fall_end=$(calc "($start_time + $ramp_fall) * 1e-9")

  sed -e "s|{{models}}|$models|" \
      -e "s|{{driver_netlist}}|$netlists/$driver.sp|" \
      -e "s|{{receiver_netlist}}|$netlists/$receiver.sp|" \
      -e "s|{{temperature}}|$temperature|" \
      -e "s|{{driver_ports}}|$(spice_nets "$driver_ports" in drive)|" \
      -e "s|{{receiver_ports}}|$(spice_nets "$receiver_ports" drive out)|" \
      -e "s|{{driver}}|$driver|g" \
      -e "s|{{receiver}}|$receiver|g" \
      -e "s|{{wire_load}}|${wire_load}p|" \
      -e "s|{{output_load}}|${output_load}p|" \
      -e "s|{{rise_edge}}|[ 0 0 $edge_start 0 $rise_end $vdd ]|" \
      -e "s|{{fall_edge}}|[ 0 $vdd $edge_start $vdd $fall_end 0 ]|" \
      -e "s|{{half}}|$(calc "$vdd / 2")|g" \
      -e "s|{{step}}|$step|g" \
      -e "s|{{stop}}|$(calc "$stop_time * 1e-9")|g" \
      "$repo/decks/two_stage.sp" |
    awk -v text="$supplies" '$0 == "{{supplies}}" { printf "%s", text; next } { print }' \
      > "$run_dir/two_stage.sp"
  ! grep -q '{{' "$run_dir/two_stage.sp"
}

run_ngspice() {
  local ramp_rise ramp_fall
  ramp_rise=$(ramp "$lib" rise)
  ramp_fall=$(ramp "$lib" fall)
  if [ -z "$ramp_rise" ] || [ -z "$ramp_fall" ]; then
    fail "$kit $corner: no slew thresholds in $lib"
    return
  fi
  if ! write_deck; then
    fail "$kit $corner: placeholder left in $run_dir/two_stage.sp"
    return
  fi
  [ -n "$spiceinit" ] && cp "$spiceinit" "$run_dir/.spiceinit"

  # ngspice can exit with status 0 after a failed measure, so the log is
  # searched for each figure as well.
  if ! (cd "$run_dir" && PDK=$pdk ngspice -b two_stage.sp > ngspice.log 2>&1); then
    fail "$kit $corner: ngspice failed, see $run_dir/ngspice.log"
  fi
  spice_delay_rise=$(meas_value "$run_dir/ngspice.log" delay_rise)
  spice_delay_fall=$(meas_value "$run_dir/ngspice.log" delay_fall)
}

run_sta() {
  if ! (cd "$run_dir" && OGIVE_LIB=$lib OGIVE_VERILOG=$kit_dir/two_stage.v \
          OGIVE_SLEW=$slew OGIVE_WIRE_LOAD=$wire_load OGIVE_OUTPUT_LOAD=$output_load \
          sta -no_init -no_splash -exit "$repo/sta/two_stage.tcl" > sta.log 2>&1); then
    fail "$kit $corner: OpenSTA failed, see $run_dir/sta.log"
  fi
  sta_delay_rise=$(awk '$1 == "arrival" && $2 == "rise" { print $3 }' "$run_dir/sta.log")
  sta_delay_fall=$(awk '$1 == "arrival" && $2 == "fall" { print $3 }' "$run_dir/sta.log")
}

# A missing figure is written as "failed" and never as zero.
write_rows() {
  local edge sta_name spice_name sta_ps spice_ps error_ps error_pct
  for edge in rise fall; do
    sta_name=sta_delay_$edge
    spice_name=spice_delay_$edge
    sta_ps=failed spice_ps=failed error_ps=failed error_pct=failed
    if is_number "${!sta_name}"; then
      sta_ps=$(awk -v t="${!sta_name}" 'BEGIN { printf "%.2f", t * 1e3 }')
    else
      fail "$kit $corner $edge: no OpenSTA arrival"
    fi
    if is_number "${!spice_name}"; then
      spice_ps=$(awk -v t="${!spice_name}" 'BEGIN { printf "%.2f", t * 1e12 }')
    else
      fail "$kit $corner $edge: no ngspice measure"
    fi
    if [ "$sta_ps" != failed ] && [ "$spice_ps" != failed ]; then
      error_ps=$(awk -v a="${!sta_name}" -v b="${!spice_name}" \
                   'BEGIN { printf "%.2f", a * 1e3 - b * 1e12 }')
      error_pct=$(awk -v a="${!sta_name}" -v b="${!spice_name}" \
                    'BEGIN { printf "%.2f", (a * 1e-9 - b) / b * 100 }')
    fi
    printf "%-11s %-7s %-5s %12s %12s %10s %9s\n" "$kit" "$corner" "$edge" \
      "$sta_ps" "$spice_ps" "$error_ps" "$error_pct" >> "$table"
  done
}

# ----------------------------------------------------------------------------
# Kits and corners
# ----------------------------------------------------------------------------
status=0
mkdir -p "$work"
table=$work/table.txt
capacitance=$work/receiver_capacitance.txt
printf "%-11s %-7s %-5s %12s %12s %10s %9s\n" \
  kit corner edge opensta_ps ngspice_ps error_ps error_pct > "$table"
printf "%-11s %-7s %-26s %20s %20s\n" \
  kit corner cell rise_capacitance_pf fall_capacitance_pf > "$capacitance"

for kit in $kits; do
  kit_settings "$kit"
  kit_dir=$work/$kit
  mkdir -p "$kit_dir"

  # Verilog netlist
  fresh_netlist=$build/$kit/fresh/netlist
  driver_ports=$(subckt_ports "$fresh_netlist/$driver.sp" "$driver" 2>/dev/null)
  receiver_ports=$(subckt_ports "$fresh_netlist/$receiver.sp" "$receiver" 2>/dev/null)
  driver_output=$(output_port "$driver_ports")
  receiver_output=$(output_port "$receiver_ports")
  if [ -z "$driver_output" ] || [ -z "$receiver_output" ]; then
    fail "$kit: no output port found for $driver or $receiver in $fresh_netlist"
    for corner in $corners; do
      sta_delay_rise="" sta_delay_fall="" spice_delay_rise="" spice_delay_fall=""
      write_rows
    done
    continue
  fi
  {
    echo "// ----------------------------------------------------------------------------"
    echo "// two_stage.v  $driver driving $receiver"
    echo "// ----------------------------------------------------------------------------"
    echo
    echo "module two_stage ("
    echo "  input  wire in,"
    echo "  output wire out"
    echo ");"
    echo
    echo "  wire drive;"
    echo
    printf "  %-*s driver   (.A(in),    .%s(drive));\n" ${#receiver} "$driver" "$driver_output"
    printf "  %-*s receiver (.A(drive), .%s(out));\n" ${#receiver} "$receiver" "$receiver_output"
    echo
    echo "endmodule"
  } > "$kit_dir/two_stage.v"

  for corner in $corners; do
    run_dir=$kit_dir/$corner
    lib=$build/$kit/$corner/${libname}__$corner.lib
    netlists=$build/$kit/$corner/netlist
    rm -rf "$run_dir"
    mkdir -p "$run_dir"
    sta_delay_rise="" sta_delay_fall="" spice_delay_rise="" spice_delay_fall=""

    ready=yes
    for file in "$lib" "$netlists/$driver.sp" "$netlists/$receiver.sp"; do
      if [ ! -r "$file" ]; then
        fail "$kit $corner: cannot read $file"
        ready=no
      fi
    done

    if [ $ready = yes ]; then
      printf "%-11s %-7s %-26s %20s %20s\n" "$kit" "$corner" "$receiver" \
        "$(pin_attribute "$lib" "$receiver" A rise_capacitance)" \
        "$(pin_attribute "$lib" "$receiver" A fall_capacitance)" >> "$capacitance"
      run_ngspice
      run_sta
    fi
    write_rows
  done
done

if ! cp "$table" "$out_file"; then
  fail "cannot write $out_file"
fi
cat "$table"
exit $status
