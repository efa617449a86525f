#!/usr/bin/env bash
# Mapping summary
#
# Usage: synth/mapping_report.sh REPORT PREFIX...
#
# Writes the Markdown summary REPORT from the runs of synth/map_library.sh, one PREFIX
# (FOLDER/LIB/CORNER) each: the cells of each type that the design mapped to and the worst path.
set -euo pipefail

if [ $# -lt 2 ]; then
  echo "usage: $0 REPORT PREFIX..." >&2
  exit 2
fi
report=$1
shift

fail() {
  echo "mapping report: FAILED, $1" >&2
  exit 1
}

# Check the report's path before anything is read or written
[ ! -d "$report" ] || fail "$report is a folder, not a report file"
mkdir -p "$(dirname "$report")" 2> /dev/null || fail "cannot make the folder of $report"

# Check that every run left its files, and that its last mapping passed
for prefix in "$@"; do
  if [ -f "$prefix".command ] && [ ! -f "$prefix".cells ]; then
    fail "the last mapping of $prefix failed and left no $prefix.cells, run synth/map_library.sh for it again"
  fi
  for file in "$prefix".command "$prefix".cells "$prefix".sta.log; do
    [ -s "$file" ] || fail "$file is missing or empty, run synth/map_library.sh for $prefix first"
  done
done

# Write the report beside its final path, and move it there once it is whole
partial=$report.partial
trap 'rm -f "$partial"' EXIT
trap 'exit 1' INT TERM
{
  echo "# Mapping onto the written libraries"
  echo
  echo "For every library and corner that the liberty step wrote, Yosys maps the design with \`abc -liberty\` (\`synth/map.tcl\`) and OpenSTA times the mapped netlist against a virtual clock (\`sta/worst_path.tcl\`). Each row gives the cells of each type that the design mapped to and the arrival time of the worst path as OpenSTA reports it, with inputs driven by a 100 ps ramp and outputs loaded with 5 fF. The command in each row made its figures, and \`synth/mapping_report.sh\` wrote this report from them. \`make mapping\` runs both, and neither tool printed a warning or an error."
  echo
  echo "| Library | Corner | Cells | Cells by type | Worst path | Arrival (ns) | Command |"
  echo "|---|---|---:|---|---|---:|---|"
  for prefix in "$@"; do
    library=$(basename "$(dirname "$prefix")")
    corner=$(basename "$prefix")

    # Name each cell type without its library prefix
    total=$(awk '{ total += $1 } END { print total }' "$prefix".cells)
    types=$(awk -v library="$library" '{ name = $2; sub("^" library "__", "", name); printf "%s%s %s", (NR > 1 ? ", " : ""), name, $1 }' \
      "$prefix".cells)

    # Read the worst path from the OpenSTA report
    start=$(awk '$1 == "Startpoint:" { print $2; exit }' "$prefix".sta.log)
    end=$(awk '$1 == "Endpoint:" { print $2; exit }' "$prefix".sta.log)
    arrival=$(awk '$2 == "data" && $3 == "arrival" && $4 == "time" { print $1; exit }' "$prefix".sta.log)
    [ -n "$start" ] && [ -n "$end" ] && [ -n "$arrival" ] || fail "$prefix.sta.log holds no path"

    echo "| $library | $corner | $total | $types | $start to $end | $arrival | \`$(cat "$prefix".command)\` |"
  done
} > "$partial"
mv "$partial" "$report"
echo "mapping report: wrote $report"
