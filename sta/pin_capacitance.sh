#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# pin_capacitance.sh  timed paths under each pin capacitance definition
# ----------------------------------------------------------------------------
# Builds the sample libraries once for each definition of rise_capacitance
# and fall_capacitance, the first piece in BUILD_DIR itself and the others in
# folders of their own, and runs ogive path-check on each. The decks name
# their netlists by path, so a folder of its own runs the sample afresh.
set -uo pipefail

if [ $# -ne 2 ]; then
  echo "usage: bash sta/pin_capacitance.sh BUILD_DIR OUT_FILE" >&2
  exit 2
fi

repo=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
build=$(cd "$1" && pwd) || exit 2
out_file=$2
cd "$repo" || exit 2
status=0

folder_of() {
  if [ "$1" = first-piece ]; then echo "$build"; else echo "$build/pin-$1"; fi
}

for definition in first-piece slew-window swing; do
  folder=$(folder_of $definition)
  mkdir -p "$folder"
  if ! make --no-print-directory BUILD="$folder" CMAKE="$build/cmake" PIN_CAPACITANCE=$definition \
         -j "$(nproc)" sample > "$build/pin-$definition.log" 2>&1; then
    echo "pin_capacitance: the sample with $definition failed, see $build/pin-$definition.log" >&2
    status=1
    continue
  fi
  for kit in sky130hd ihp-sg13g2; do
    mkdir -p "$folder/$kit/paths"
    "$build/cmake/ogive" path-check --kit "kits/$kit/kit.toml" --build "$folder" \
      --setup "sta/paths/$kit.toml" --reports "$folder/$kit/paths" \
      --out "$folder/$kit/paths/paths.md" || status=1
  done
done

# worst arrival and stage slew error of each definition, kit and calculator
{
  echo "| Definition | Kit | Calculator | Worst arrival error (%) | Mean arrival error (%) | Worst slew error (%) |"
  echo "|---|---|---|---|---|---|"
  for definition in first-piece slew-window swing; do
    for kit in sky130hd ihp-sg13g2; do
      csv=$(folder_of $definition)/$kit/paths/paths.csv
      [ -f "$csv" ] || { echo "pin_capacitance: no $csv" >&2; status=1; continue; }
      awk -F, -v definition=$definition -v kit=$kit '
        NR == 1 { next }
        { error = ($8 - $7) / $7 * 100 }
        $1 == "arrival" {
          if (!($3 in worst) || (error < 0 ? -error : error) > (worst[$3] < 0 ? -worst[$3] : worst[$3]))
            worst[$3] = error
          sum[$3] += error; count[$3]++
        }
        $1 == "slew" && $7 > 0 {
          if (!($3 in slew) || (error < 0 ? -error : error) > (slew[$3] < 0 ? -slew[$3] : slew[$3]))
            slew[$3] = error
        }
        END {
          for (calculator in worst)
            printf "| %s | %s | %s | %+.2f | %+.2f | %+.1f |\n", definition, kit, calculator,
              worst[calculator], sum[calculator] / count[calculator], slew[calculator]
        }' "$csv" | sort
    done
  done
} > "$out_file"
cat "$out_file"
exit $status
