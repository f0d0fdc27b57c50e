#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# ccs_one_vector.sh  CCS check of one inv_1 vector, for the fault run
# ----------------------------------------------------------------------------
# signoff runs this in a copy of the project after the sample flow, on the
# clean copy and on the planted one. ogive char reads the copied run cache, so
# only the written vectors are made again.
set -euo pipefail
build=${BUILD:-build}
cell=sky130_fd_sc_hd__inv_1
kit=kits/sky130hd/kit.toml
out=$build/fault/ccs

cmake -S . -B "$build/fault" -DCMAKE_BUILD_TYPE=Release > /dev/null
cmake --build "$build/fault" --target ogive -j 2 > /dev/null
mkdir -p "$out"

"$build/fault/ogive" char --kit $kit --build "$build" --corner fresh --cell $cell \
  --arcs "$build/sky130hd/arcs/$cell.toml" --netlist "$build/sky130hd/fresh/netlist/$cell.sp" \
  --out "$out/$cell.lib" --templates "$out/$cell.tmpl" --measures "$out/$cell.ccs.csv" \
  --centres "$out/$cell.centres.csv"

# one-cell library under the corner's own header
{ cat "$build/sky130hd/fresh/parts/header.lib" "$out/$cell.tmpl" "$out/$cell.lib"; echo "}"; } \
  > "$out/library.lib"

"$build/fault/ogive" ccs-check --kit $kit --library "$out/library.lib" \
  --measures "$out/$cell.ccs.csv" --count 1 --out "$out/check.csv"
