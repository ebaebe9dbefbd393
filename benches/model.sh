#!/usr/bin/env bash
# model bench (a command bench of signoff/libnac.toml): the amplifier's Verilog-A model
# (model/libnac_lna.va) fitted to the transistors at the run's corner, then run against them.
#
# 1. Transistors, through the run's header ($SIGNOFF_HEADER: models, corner, .temp, vdd)
#    and netlist ($SIGNOFF_NETLIST: lna_match and lna_cancel extracted, lna_bias):
#    benches/model_lna_ac.sp, the small-signal runs and the operating point; then
#    benches/model_lna_comp.sp, the compression runs at 0.4, 1.5 and 2.4 GHz.
# 2. measure.lna_model fit: the linear parameters, a1 and the complex a3 at each of the
#    three frequencies, the third-order ladder's weights, the 1 dB point at 1.5 GHz and the
#    limiter through it; the card libnac_lna.mod and fit.txt in $SIGNOFF_DIR.
# 3. The model, compiled here by OpenVAF: benches/model_va.sp (.ac, the row's two tones at
#    three levels, the compression sweep).
# 4. measure.lna_model figures: gain_error_db (row model_gain), iip3_dbm (row iip3), the
#    slope of IM3, the model's and the transistors' 1 dB points, a1 and a3.
# Prints 'name = number' lines; exits non-zero when a run or a fit fails.
set -euo pipefail
root=$(pwd)
: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_VDD:?}"
command -v openvaf >/dev/null || { echo "openvaf not found" >&2; exit 2; }
cd "$SIGNOFF_DIR"

# run_deck TEMPLATE OUT [KEY=VALUE ...]: the template with its first line, the run's header
# and netlist, spice/ includes by path, and @KEY@ filled; then ngspice, which must finish
# with no error line.
run_deck() {
  local tpl="$root/$1" out=$2; shift 2
  {
    head -n 1 "$tpl"
    if [ "${NO_NETLIST:-0}" != 1 ]; then
      echo ".include $SIGNOFF_HEADER"
      echo ".include $SIGNOFF_NETLIST"
    fi
    tail -n +2 "$tpl" | sed "s|^\.include spice/|.include $root/spice/|"
  } > "$out.sp"
  local kv
  for kv in "$@"; do sed -i "s|@${kv%%=*}@|${kv#*=}|g" "$out.sp"; done
  if grep -q '@[A-Z0-9]*@' "$out.sp"; then echo "$out.sp: unfilled placeholder" >&2; exit 1; fi
  if ! ngspice -b "$out.sp" > "$out.log" 2>&1; then
    echo "ngspice failed on $out.sp, see $SIGNOFF_DIR/$out.log" >&2; exit 1
  fi
  if grep -iE '^(error|fatal)|error:|no such vector|timestep too small|singular matrix|simulation\(s\) aborted|source stepping failed' "$out.log" >&2; then
    echo "ngspice reported errors in $out.log" >&2; exit 1
  fi
}

rm -f ./*.raw libnac_lna.mod fit.txt lna_op.txt
run_deck benches/model_lna_ac.sp lna_ac
# source amplitudes (peak V): -42 to -16 dBm at every frequency for the cubic region (the
# fit keeps the runs within 0.25 dB of a1: at ss_cold the gain is 0.2 dB down at -22 dBm),
# and up to -3 dBm at 1.5 GHz for the 1 dB point
cubic="0.005 0.01 0.015 0.02 0.025 0.03 0.035 0.04 0.05 0.065 0.08 0.1"
for fr in 0.4e9 1.5e9 2.4e9; do
  amps=$cubic
  [ "$fr" = 1.5e9 ] && amps="$cubic 0.12 0.15 0.18 0.21 0.25 0.3 0.36 0.45"
  dt=$(python3 -c "print('%.9e' % (1 / ($fr * 40)))")
  run_deck benches/model_lna_comp.sp "lna_comp_$fr" FR="$fr" DT="$dt" AMPS="$amps"
done
# the raw files carry the frequency as %g writes it (comp_1.5e+09_0.01.raw)
for f in comp_*.raw; do
  g=$(python3 -c "import sys; a=sys.argv[1][5:-4].split('_'); print('comp_%g_%s.raw' % (float(a[0]), a[1]))" "$f")
  [ "$f" = "$g" ] || mv "$f" "$g"
done
# (each step on its own line: set -e does not stop inside an && chain)
cd "$root"
python3 -m measure.lna_model fit "$SIGNOFF_DIR" > "$SIGNOFF_DIR/fit.log"
cd "$SIGNOFF_DIR"
openvaf "$root/model/libnac_lna.va" -o libnac_lna.osdi > openvaf.log 2>&1 \
  || { cat openvaf.log >&2; exit 1; }
levels=$(cd "$root" && python3 -m measure.lna_model levels "$SIGNOFF_DIR")
two=$(sed -n 1p <<< "$levels"); comp=$(sed -n 2p <<< "$levels")
NO_NETLIST=1 run_deck benches/model_va.sp va OSDI="$SIGNOFF_DIR/libnac_lna.osdi" \
  CARD="$SIGNOFF_DIR/libnac_lna.mod" VDD="$SIGNOFF_VDD" TWO="$two" COMP="$comp"
cd "$root"
python3 -m measure.lna_model figures "$SIGNOFF_DIR"
