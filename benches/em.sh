#!/usr/bin/env bash
# em bench (a command bench of signoff/core.toml, cells lna_match and lna_cancel): the drawn
# core's electromigration check (design review R8; the Tool notes for Libnac, section Electromigration).
#
# 1. measure.em deck: benches/em_op.sp (lna: the stages with lna_bias and 100 uA into ibias)
#    with the run's header ($SIGNOFF_HEADER) and the extracted cells ($SIGNOFF_NETLIST), each
#    cell wrapped with a 0 V source on every port; ngspice runs its one `op`, which must
#    finish with no error line.
# 2. measure.em check: the DC currents of the em contract from the devices (by model, gate
#    and channel nets) and the ports; the widths and cuts of each segment of the sidecars
#    build/gds/CELL.em in the GDS build/gds/CELL.gds (KLayout's Python, $PYTHON_EXE);
#    prints em_i_NAME_ma, em_use_CELL_PATH_pct and em_use_max_pct (row em_use), and writes
#    em_table.md into the run folder.
# EM_SIDECAR_DIR (default build/gds) reads the sidecars from another folder: for trying
# the bench on a sidecar of one's own only.
# Exits non-zero, with the reason on stderr, when anything can't be measured.
set -euo pipefail
root=$(pwd)
: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}"
py=${PYTHON_EXE:-/opt/eda/bin/python}
command -v "$py" >/dev/null || { echo "em: no Python at $py (PYTHON_EXE)" >&2; exit 2; }
rm -f "$SIGNOFF_DIR"/em_op.sp "$SIGNOFF_DIR"/em_op.log "$SIGNOFF_DIR"/em_cells.spice \
  "$SIGNOFF_DIR"/em_devices.json "$SIGNOFF_DIR"/em_table.md
"$py" -m measure.em deck "$SIGNOFF_DIR"
if ! (cd "$SIGNOFF_DIR" && ngspice -b em_op.sp > em_op.log 2>&1); then
  echo "em: ngspice failed on em_op.sp, see $SIGNOFF_DIR/em_op.log" >&2; exit 1
fi
"$py" -m measure.em check "$SIGNOFF_DIR"
