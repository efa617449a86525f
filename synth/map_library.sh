#!/usr/bin/env bash
# Map and time the design on one Liberty
#
# Usage: synth/map_library.sh DESIGN TOP LIBERTY PREFIX
#
# Runs synth/map.tcl in Yosys and sta/worst_path.tcl in OpenSTA, and writes PREFIX.yosys.log,
# PREFIX.v (the mapped netlist), PREFIX.sta.log, PREFIX.cells (a count and a cell type a line) and
# PREFIX.command. PREFIX is FOLDER/LIB/CORNER, and LIB and CORNER name the run in every message.
# Exits non-zero when a tool fails or prints a warning or error, when the netlist holds no cell of
# the library, or when OpenSTA reports no path.
set -euo pipefail

if [ $# -ne 4 ]; then
  echo "usage: $0 DESIGN TOP LIBERTY PREFIX" >&2
  exit 2
fi
design=$1
top=$2
liberty=$3
prefix=$4
root=$(cd "$(dirname "$0")/.." && pwd)
name="$(basename "$(dirname "$prefix")") $(basename "$prefix")"

fail() {
  echo "mapping $name: FAILED, $1" >&2
  exit 1
}

# Fail when a tool exited non-zero or printed a warning or error line, as Yosys, ABC and OpenSTA write them,
# and show those lines with ABC's reason for refusing a library
check() {
  local tool=$1 status=$2 log=$3 complaint='Warning|WARNING|Error|ERROR'
  if [ "$status" -eq 0 ] && ! grep -q -E "$complaint" "$log"; then
    return
  fi
  grep -E "$complaint|cannot be used|supergate library" "$log" | sed 's/^/  /' >&2 || true
  if [ "$status" -ne 0 ]; then
    fail "$tool exited with status $status, see $log"
  fi
  fail "$tool printed a warning or error, see $log"
}

# Clear the last run before anything can fail, so that no earlier output outlives a failed run
partial=$prefix.cells.partial
trap 'rm -f "$partial"' EXIT
trap 'exit 1' INT TERM
mkdir -p "$(dirname "$prefix")" 2> /dev/null || fail "cannot make the folder of $prefix"
rm -f "$prefix".yosys.log "$prefix".v "$prefix".sta.log "$prefix".cells "$partial" "$prefix".command
echo "synth/map_library.sh $design $top $liberty $prefix" > "$prefix".command

# Check the tools and inputs
for tool in yosys sta; do
  command -v "$tool" > /dev/null || fail "$tool is not installed"
done
for file in "$design" "$liberty"; do
  [ -f "$file" ] || fail "$file does not exist"
done
export MAPPING_DESIGN=$design MAPPING_TOP=$top MAPPING_LIBERTY=$liberty MAPPING_NETLIST=$prefix.v

# Map
status=0
yosys -c "$root/synth/map.tcl" > "$prefix".yosys.log 2>&1 || status=$?
check Yosys "$status" "$prefix".yosys.log

# Count the instances of library cells in the netlist
# The counts go to PREFIX.cells only once every check has passed, so that the report finds no failed run.
[ -f "$prefix".v ] || fail "Yosys wrote no netlist, see $prefix.yosys.log"
sed -n 's/^[[:space:]]*cell[[:space:]]*([[:space:]]*"\{0,1\}\([^")[:space:]]*\)"\{0,1\}[[:space:]]*).*/\1/p' "$liberty" |
  awk 'NR == FNR { known[$1] = 1; next } ($1 in known) && $3 == "(" { count[$1]++ }
       END { for (cell in count) print count[cell], cell }' - "$prefix".v | sort -k2 > "$partial"
[ -s "$partial" ] || fail "the netlist holds no cell of $liberty, see $prefix.v"

# Time
status=0
sta -no_init -no_splash -exit "$root/sta/worst_path.tcl" > "$prefix".sta.log 2>&1 || status=$?
check OpenSTA "$status" "$prefix".sta.log

# Read the worst path
arrival=$(awk '$2 == "data" && $3 == "arrival" && $4 == "time" { print $1; exit }' "$prefix".sta.log)
[ -n "$arrival" ] || fail "OpenSTA reports no path, see $prefix.sta.log"

mv "$partial" "$prefix".cells
cells=$(awk '{ total += $1 } END { print total }' "$prefix".cells)
types=$(wc -l < "$prefix".cells)
echo "mapping $name: $cells cells of $types types, worst path arrives at $arrival ns"
