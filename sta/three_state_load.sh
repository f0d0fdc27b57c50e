#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# three_state_load.sh  path cost of the three-state pin's own capacitance
# ----------------------------------------------------------------------------
# Times each path design on every corner library as written and on a copy in
# which the three-state output's driver-off capacitance is 0, and prints the
# arrival at the endpoint and the load and slew at that output for both.
set -uo pipefail

if [ $# -ne 2 ]; then
  echo "usage: bash sta/three_state_load.sh BUILD_DIR OUT_FILE" >&2
  exit 2
fi

repo=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
build=$(cd "$1" && pwd) || exit 2
out_file=$2
cd "$repo" || exit 2
work=$build/three_state_load
mkdir -p "$work"
status=0

setting() {
  awk -v key="$2" '$1 == key { value = $3; gsub(/"/, "", value); print value; exit }' "$1"
}

{
  echo "| Kit | Corner | Calculator | Edge | Load at Z as written (fF) | without (fF) | Slew at Z as written (ps) | without (ps) | Arrival as written (ps) | without (ps) |"
  echo "|---|---|---|---|---|---|---|---|---|---|"
} > "$out_file"

for kit in sky130hd ihp-sg13g2; do
  setup=sta/paths/$kit.toml
  libname=$("$build/cmake/ogive" libname --kit "kits/$kit/kit.toml") || exit 1
  case $kit in
    sky130hd)   cell=sky130_fd_sc_hd__ebufn_4; instance=u4 ;;
    ihp-sg13g2) cell=sg13g2_ebufn_2;           instance=u4 ;;
  esac
  for corner in fresh age1y age10y; do
    lib=$build/$kit/$corner/${libname}__$corner.lib
    bare=$work/${kit}_$corner.lib
    # capacitance of the Z pin of the three-state cell only
    awk -v cell="$cell" '
      $1 == "cell" { inside = index($0, "\"" cell "\"") > 0 }
      inside && $1 == "pin" && index($0, "\"Z\"") { in_z = 1 }
      in_z && $1 == "capacitance" { sub(/: .*;/, ": 0;"); in_z = 0; changed++ }
      { print }
      END { if (changed != 1) exit 1 }' "$lib" > "$bare" || { echo "no Z capacitance in $lib" >&2; status=1; continue; }
    for calculator in dmp_ceff_elmore ccs_ceff; do
      for variant in written bare; do
        library=$lib
        [ $variant = bare ] && library=$bare
        OGIVE_LIB=$library OGIVE_VERILOG=$(setting "$setup" verilog) \
        OGIVE_TOP=$(awk '$1 == "module" { print $2; exit }' "$(setting "$setup" verilog)") \
        OGIVE_SPEF=$(setting "$setup" spef) OGIVE_LAUNCH=$(setting "$setup" launch) \
        OGIVE_CLOCKED=$([ "$(setting "$setup" clocked)" = true ] && echo 1 || echo 0) \
        OGIVE_ENDPOINT=$(setting "$setup" endpoint) OGIVE_TRANSITION=$(setting "$setup" transition) \
        OGIVE_LOAD=$(setting "$setup" load) OGIVE_CALCULATOR=$calculator \
        OGIVE_OUT=$work/${kit}_${corner}_${calculator}_$variant \
          sta -no_init -no_splash -exit sta/paths.tcl > "$work/${kit}_${corner}_${calculator}_$variant.log" 2>&1 || status=1
      done
      for edge in rise fall; do
        row="| $kit | $corner | $calculator | $edge"
        for field in load slew arrival; do
          for variant in written bare; do
            report=$work/${kit}_${corner}_${calculator}_${variant}_$edge.txt
            value=$(awk -v pin="$instance/Z" -v field=$field '
              $0 ~ "data arrival time" && field == "arrival" { print ($1 - start) * 1000; exit }
              NF >= 6 && ($5 == "^" || $5 == "v") && start == "" { start = $4 }
              NF == 7 && $6 == pin && field == "load" { print $1 * 1000 }
              NF == 7 && $6 == pin && field == "slew" { print $2 * 1000 }' "$report")
            [ -n "$value" ] || { echo "no $field in $report" >&2; status=1; }
            row="$row | $value"
          done
        done
        echo "$row |" >> "$out_file"
      done
    done
  done
done
cat "$out_file"
exit $status
