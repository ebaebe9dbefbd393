#!/usr/bin/env bash
# iip3_tran bench (a command bench of signoff/libnac.toml, its row at tt): the transistors'
# own two tones at 1.5 GHz and 1.505 GHz beside the model's, the check that the model's a3
# (from the compression run) holds. It first runs the whole model bench (benches/model.sh)
# in this run folder, which leaves the model's two tones at three levels (25, 30 and 35 dB
# below the cubic intercept); then benches/iip3_tran.sp puts the same tones on lna
# (transistors, the run's header and netlist), and measure.lna_model two-tone prints
#   iip3_tran_dbm, im3_slope_tran    the transistors' (lowest over the levels and sides)
#   iip3_model_dbm, im3_slope_model  the model's, the same way
#   iip3_gap_db                      |model - transistors| (the project's own row)
# Exits non-zero when a run or a figure fails.
set -euo pipefail
root=$(pwd)
: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}"
bash "$root/benches/model.sh"
cd "$SIGNOFF_DIR"
two=$(cd "$root" && python3 -m measure.lna_model levels "$SIGNOFF_DIR" | sed -n 1p)
{
  head -n 1 "$root/benches/iip3_tran.sp"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  tail -n +2 "$root/benches/iip3_tran.sp" | sed "s|^\.include spice/|.include $root/spice/|"
} | sed "s|@TWO@|$two|; s|@TSTOP@|430.5n|" > iip3_tran.sp
if ! ngspice -b iip3_tran.sp > iip3_tran.log 2>&1; then
  echo "ngspice failed on iip3_tran.sp, see $SIGNOFF_DIR/iip3_tran.log" >&2; exit 1
fi
if grep -iE '^(error|fatal)|error:|timestep too small|singular matrix|simulation\(s\) aborted|source stepping failed' iip3_tran.log >&2; then
  echo "ngspice reported errors in iip3_tran.log" >&2; exit 1
fi
cd "$root"
python3 -m measure.lna_model two-tone "$SIGNOFF_DIR"
