#!/usr/bin/env bash
# Netlist one xschem leaf schematic as a .subckt with the kit's xschemrc.
# usage: tools/xschem_netlist.sh design/CELL.sch OUTDIR   -> OUTDIR/CELL.spice
# Fails when xschem fails or when the netlist is empty or cut off (no .subckt ... .ends).
set -euo pipefail
sch=$1; out=$2
cell=$(basename "$sch" .sch)
: "${PDK_ROOT:?PDK_ROOT is not set}"
rc=$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc
[ -f "$rc" ] || { echo "xschem_netlist: no xschemrc at $rc" >&2; exit 1; }
command -v xschem >/dev/null || { echo "xschem_netlist: xschem is not installed" >&2; exit 1; }
mkdir -p "$out" "${HOME:-/tmp}/.xschem"
rm -f "$out/$cell.spice"
design=$(cd "$(dirname "$sch")" && pwd)
xschem -n -s -q -x --rcfile "$rc" \
  --tcl "set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$design" \
  -o "$(cd "$out" && pwd)" "$sch" >"$out/$cell.xschem.log" 2>&1 || { cat "$out/$cell.xschem.log" >&2; exit 1; }
f=$out/$cell.spice
[ -s "$f" ] || { echo "xschem_netlist: $f is missing or empty" >&2; exit 1; }
grep -qi "^\.subckt $cell " "$f" || { echo "xschem_netlist: $f has no .subckt $cell" >&2; exit 1; }
grep -qi "^\.ends" "$f" || { echo "xschem_netlist: $f is cut off (no .ends)" >&2; exit 1; }
grep -q "expanding" "$f" && { echo "xschem_netlist: $f expands a symbol as a subcircuit" >&2; exit 1; }
exit 0
