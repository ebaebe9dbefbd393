#!/usr/bin/env bash
# The IP symbol's test schematic (xschem/libnac_tb.sch) netlisted by xschem as a top-level
# deck: OUTDIR/libnac_tb.spice. The symbol bench (benches/symbol.sh) and
# tests/test_symbol.py both call this script, so both read the same netlist.
#
#   bash benches/symbol_netlist.sh OUTDIR [ROOT]
#
# ROOT (default: the current folder) is the project's root, and xschem runs there: the
# symbol's spice_sym_def (.include spice/libnac.spice) is a path relative to it, and so is
# the code block's include. xschem/ is appended to the kit's symbol path so that
# libnac_tb.sch finds libnac.sym. xschem starts with a fresh HOME under OUTDIR (CI runs with
# an empty HOME; a user's ~/.xschem must not change the netlist), and with the undo buffer
# in memory (many xschem runs starting in one second).
# Exits non-zero when xschem fails, flags a netlist error (an undriven input, a symbol not
# found: exit code 10) or writes no instance of libnac.
set -euo pipefail
out=${1:?usage: symbol_netlist.sh OUTDIR [ROOT]}
root=$(cd "${2:-.}" && pwd)
: "${PDK_ROOT:?PDK_ROOT is not set}"
rc=$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc
test -s "$rc" || { echo "symbol_netlist.sh: no xschemrc at $rc" >&2; exit 1; }
command -v xschem >/dev/null || { echo "symbol_netlist.sh: xschem not found" >&2; exit 1; }
mkdir -p "$out"
out=$(cd "$out" && pwd)
mkdir -p "$out/xschem_home/.xschem"
rm -f "$out/libnac_tb.spice"
cd "$root"
if ! HOME="$out/xschem_home" xschem -n -s -q -x -l "$out/xschem.log" --rcfile "$rc" \
    --tcl "set undo_type memory; append XSCHEM_LIBRARY_PATH :$root/xschem" \
    -o "$out" xschem/libnac_tb.sch > "$out/xschem.out" 2>&1; then
  echo "symbol_netlist.sh: xschem failed on xschem/libnac_tb.sch, see $out/xschem.log" >&2
  grep -iE 'error|warning' "$out/xschem.log" >&2 || true
  exit 1
fi
nl=$out/libnac_tb.spice
test -s "$nl" || { echo "symbol_netlist.sh: xschem wrote no $nl" >&2; exit 1; }
if grep -q 'IS MISSING' "$nl"; then
  grep 'IS MISSING' "$nl" >&2; exit 1
fi
grep -qiE '^x[^ ]* .* libnac$' <(sed -e ':a' -e '$!N;s/\n+/ /;ta' -e 'P;D' "$nl") \
  || { echo "symbol_netlist.sh: no instance of libnac in $nl" >&2; exit 1; }
