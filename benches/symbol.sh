#!/usr/bin/env bash
# symbol bench (a command bench of signoff/libnac.toml): the IP's xschem symbol
# (xschem/libnac.sym) in its test schematic (xschem/libnac_tb.sch), 1 GHz gain at the run's
# corner.
#
# 1. benches/symbol_netlist.sh netlists the test schematic with xschem into the run folder
#    ($SIGNOFF_DIR/libnac_tb.spice): the symbol's instance line, its definition
#    (.include spice/libnac.spice, from the symbol's spice_sym_def), the sources and load,
#    and the code block (.include spice/lna.spice, the .ac at 1 GHz, the print).
# 2. symbol.sp: that deck with, after its title line, the run's header ($SIGNOFF_HEADER:
#    models, corner, .temp, vdd) and netlist ($SIGNOFF_NETLIST: the leaves, lna_match and
#    lna_cancel extracted), and its spice/ includes by path, as benches/model.sh composes.
# 3. ngspice, which must finish with no error line; the deck prints gain_1g_db,
#    20 log10(|v(out)| / (|v(src)|/2)) as measure.ac defines it.
# Prints 'gain_1g_db = number'; exits non-zero when a step fails or the figure is missing.
set -euo pipefail
root=$(pwd)
: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}"
bash "$root/benches/symbol_netlist.sh" "$SIGNOFF_DIR" "$root"
cd "$SIGNOFF_DIR"
{
  head -n 1 libnac_tb.spice
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  tail -n +2 libnac_tb.spice | sed "s|^\.include spice/|.include $root/spice/|"
} > symbol.sp
if ! ngspice -b symbol.sp > symbol.log 2>&1; then
  echo "ngspice failed on symbol.sp, see $SIGNOFF_DIR/symbol.log" >&2; exit 1
fi
if grep -iE '^(error|fatal)|error:|no such vector|singular matrix|simulation\(s\) aborted|source stepping failed|unknown subckt|could not find' symbol.log >&2; then
  echo "ngspice reported errors in $SIGNOFF_DIR/symbol.log" >&2; exit 1
fi
n=$(grep -cE '^gain_1g_db = [-+0-9.eE]+$' symbol.log || true)
if [ "$n" != 1 ]; then
  echo "symbol.log holds $n lines 'gain_1g_db = number', not one" >&2; exit 1
fi
grep -E '^gain_1g_db = ' symbol.log
