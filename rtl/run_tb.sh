#!/usr/bin/env bash
# Compiles and runs the gain_seq testbench with Icarus Verilog; prints its one figure line,
# "failures = N". Exits non-zero if a tool is missing, the compile or the run fails, or the
# testbench did not print exactly one such line. Run from the project's root.
set -euo pipefail
cd "$(dirname "$0")/.."
mkdir -p build/rtl
command -v iverilog >/dev/null || { echo "iverilog not found" >&2; exit 2; }
command -v vvp >/dev/null || { echo "vvp not found" >&2; exit 2; }
iverilog -g2012 -Wall -o build/rtl/gain_seq_tb.vvp rtl/gain_seq.sv rtl/gain_seq_tb.sv
vvp -n build/rtl/gain_seq_tb.vvp > build/rtl/gain_seq_tb.log
# the testbench's own messages (FAIL lines) go to stderr for the reader, the figure to stdout
grep -v '^failures = ' build/rtl/gain_seq_tb.log >&2 || true
n=$(grep -c '^failures = [0-9][0-9]*$' build/rtl/gain_seq_tb.log || true)
if [ "$n" != "1" ]; then
  echo "testbench printed $n 'failures = N' lines, expected 1" >&2
  exit 1
fi
grep '^failures = ' build/rtl/gain_seq_tb.log
