#!/usr/bin/env bash
# selftest bench (a command bench of signoff/libnac.toml): the tester sequence and the 1 GHz
# gain of the same netlist, at the run's corner and mismatch sample.
#
# gain_seq runs in ngspice through d_cosim (Icarus), whose simulation can run only once in
# an ngspice process ("This VVP simulation has already run and can not be reused"): the
# transient (benches/selftest_tran.sp) and the .ac (benches/selftest_ac.sp) therefore run as
# two ngspice processes of this one bench run, each on the run's header ($SIGNOFF_HEADER:
# models, corner, seed, .temp, vdd) and netlist ($SIGNOFF_NETLIST). Both write
# selftest.txt; measure.selftest checks that both drew the same mismatch (lna_bias's
# reference node, read by both), and prints code_gain_db and code_error_db, and the unquantised reading
# gain_read_db and read_offset_db (design review R10) from the taps, vpk and vrep that the
# transient writes at its last decision.
# Prints every figure of both decks as 'name = number'; exits non-zero when a simulation
# fails or prints an error.
#
#   bash benches/selftest.sh [--wake] [INPUT]
# INPUT, a file of SPICE lines relative to the project's root, stands in both decks for their
# source resistor (the line 'Rs src rfin 50'): what lies between the tester's 50-ohm source at
# node src and the IP's rfin, e.g. a probe pad's capacitance or an attenuator. It must join
# src to rfin; the .ac's gain stays the gain from the source's available voltage to out.
# --wake (the selftest_wake bench; issue 13, section 1: en low to high must not upset the
# sequencer or the hold caps): the transient starts in power-down. en and the bench's
# reference (benches/ref_en.inc, switched with en) start low and rise at 100 ns, and the whole
# tester sequence, the tone with it, starts WAKE_DELAY (2 us, a whole number of 50 ns clock
# periods) later than in the run that starts on, by the tester's delay tshift
# (benches/tester.inc, benches/selftest_tran.sp). Each line it changes must be there once. The
# .ac part is the run's own, on.
set -euo pipefail
root=$(pwd)
: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}"
WAKE_DELAY=2u
wake=0
if [ "${1:-}" = "--wake" ]; then
  wake=1
  shift
fi
input=""
if [ $# -gt 0 ]; then
  input="$root/$1"
  test -s "$input" || { echo "selftest.sh: no input network file $1" >&2; exit 1; }
fi
# replace_once FILE OLD NEW: the one line OLD of FILE becomes NEW; any other count fails.
replace_once() {
  local n
  n=$(grep -cxF -- "$2" "$1" || true)
  if [ "$n" != 1 ]; then
    echo "selftest.sh: --wake needs one line '$2' in $1, found $n" >&2; exit 1
  fi
  OLD="$2" NEW="$3" awk '$0 == ENVIRON["OLD"] { print ENVIRON["NEW"]; next } { print }' \
    "$1" > "$1.tmp"
  mv "$1.tmp" "$1"
}
test -s "$root/build/rtl/gain_seq.vvp" || { echo "build/rtl/gain_seq.vvp is missing (make rtl)" >&2; exit 1; }
cd "$SIGNOFF_DIR"
rm -f selftest.txt
for part in tran ac; do
  deck="$root/benches/selftest_$part.sp"
  if [ -n "$input" ] && ! grep -qxF "Rs src rfin 50" "$deck"; then
    echo "selftest.sh: $deck has no line 'Rs src rfin 50' for the input network to replace" >&2; exit 1
  fi
  {
    head -n 1 "$deck"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    # benches/ includes are inlined with $ROOT set (d_cosim's vvp); spice/ ones by path
    tail -n +2 "$deck" | while IFS= read -r line; do
      case "$line" in
        .include\ benches/*) sed "s|\\\$ROOT|$root|g" "$root/${line#.include }" ;;
        .include\ spice/*) echo ".include $root/${line#.include }" ;;
        "Rs src rfin 50") if [ -n "$input" ]; then cat "$input"; else printf '%s\n' "$line"; fi ;;
        *) printf '%s\n' "$line" ;;
      esac
    done
  } > "selftest_$part.sp"
  if [ "$wake" = 1 ] && [ "$part" = tran ]; then
    replace_once "selftest_$part.sp" "Ven en 0 {vdd}" "Ven en 0 PWL(0 0 100n 0 100.1n {vdd})"
    replace_once "selftest_$part.sp" "Ibias vdd ibias 100u" ".include $root/benches/ref_en.inc"
    replace_once "selftest_$part.sp" ".param tshift=0" ".param tshift=$WAKE_DELAY"
    replace_once "selftest_$part.sp" "let tshift = 0" "let tshift = $WAKE_DELAY"
  fi
  if ! ngspice -b "selftest_$part.sp" > "selftest_$part.log" 2>&1; then
    echo "ngspice failed on selftest_$part.sp, see $SIGNOFF_DIR/selftest_$part.log" >&2; exit 1
  fi
  # a failed operating point must not pass silently: ngspice then starts the transient from
  # a "transient op" and leaves the latches where they fall
  if grep -iE '^(Error|ERROR)|error:|can not be reused|mismatched XSPICE|source stepping failed|transient op' "selftest_$part.log" >&2; then
    echo "ngspice reported errors in selftest_$part.log" >&2; exit 1
  fi
  grep -E '^[a-z][a-z0-9_]* = [-+0-9.eE]+$' "selftest_$part.log" | grep -vE '^(c[0-3]|dn|vddv|vpk0|vrep0|i3max|i3min|i3avg|ts|ppk|d0|dmax|dmin) ' || true
done
cd "$root" && python3 -m measure.selftest
