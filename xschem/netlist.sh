#!/usr/bin/env bash
# Schematic netlist of one cell or bench
set -euo pipefail

# Arguments
mode=cell
if [ "${1:-}" = "--bench" ]; then
  mode=bench
  shift
fi
if [ $# -ne 2 ]; then
  echo "usage: $0 [--bench] NAME OUTDIR" >&2
  exit 2
fi
cell=$1
library_dir=$(cd "$(dirname "$0")" && pwd)
if [ "$mode" = bench ]; then
  schematic_dir=$(cd "$library_dir/../bench" && pwd)
  top_is_subckt=0
else
  schematic_dir=$library_dir
  top_is_subckt=1
fi
schematic=$schematic_dir/$cell.sch
rcfile=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.tech/xschem/xschemrc

# Report, drop any partial netlist, stop
fail() {
  echo "netlist: $cell: $*" >&2
  [ -z "${netlist:-}" ] || rm -f "$netlist"
  exit 1
}

# Inputs
[ -f "$schematic" ] || fail "no schematic $schematic"
[ -f "$rcfile" ] || fail "no kit xschemrc $rcfile"

# Output paths
mkdir -p "$HOME/.xschem" "$2"
outdir=$(cd "$2" && pwd)
netlist=$outdir/$cell.spice
log=$outdir/$cell.xschem.log
rm -f "$netlist"

echo "netlist: $cell: $schematic"

# Run xschem
# The kit xschemrc reads PDK from the environment; a PDK naming another kit
# makes the rc file fail while xschem still exits 0, so it is pinned here.
# xschem keeps only the last --tcl option, so all settings share one. The
# library folder holds the primitive symbols and the cell symbols.
status=0
PDK=ihp-sg13g2 xschem -n -s -q -x -r \
  --rcfile "$rcfile" \
  --tcl "set top_is_subckt $top_is_subckt; set undo_type memory; append XSCHEM_LIBRARY_PATH \":$library_dir\"" \
  -o "$outdir" -N "$cell.spice" \
  "$schematic" </dev/null >"$log" 2>&1 || status=$?
[ "$status" -eq 0 ] || { cat "$log" >&2; fail "xschem exited with $status"; }

# Check the netlist
[ -s "$netlist" ] || { cat "$log" >&2; fail "no netlist written"; }
if [ "$mode" = bench ]; then
  grep -q '^\.subckt ' "$netlist" || fail "no cell instantiated in $netlist"
  grep -q '^\.end$' "$netlist" || fail "no .end line in $netlist"
else
  grep -q "^\.subckt $cell\( \|\$\)" "$netlist" || { cat "$log" >&2; fail "no .subckt $cell line in $netlist"; }
  grep -q '^\.ends' "$netlist" || fail "no .ends line in $netlist"
fi
grep -q '^X' "$netlist" || fail "no devices in $netlist"

# Reject silent failures
# xschem exits 0 after a missing symbol or a malformed schematic file.
if grep -qiE 'error|warning|not found|malformed' "$log" || grep -q 'IS MISSING' "$netlist"; then
  cat "$log" >&2
  fail "xschem reported an error"
fi

# Give the deck its title line
# ngspice takes the first line of a deck as its title, and xschem writes none.
if [ "$mode" = bench ]; then
  top=$(awk '$1 == ".subckt" { print $2; exit }' "$netlist")
  { echo "$cell bench of $top"; cat "$netlist"; } >"$netlist.tmp"
  mv "$netlist.tmp" "$netlist"
fi

echo "netlist: $cell: $netlist (devices: $(grep -c '^X' "$netlist"))"
