#!/usr/bin/env bash
# seq_flow bench (a command bench of signoff/libnac.toml, no corners): gain_seq placed and
# routed by the OpenROAD flow (flow/config.mk, sky130hd), then judged on its final design.
# Runs, from the project's root:
#   1. the flow, afresh into build/flow (make flow-clean flow, 2 cores);
#   2. at the slow and at the fast corner, each in its own openroad session (flow/sta.tcl):
#      the worst setup and hold slack on the routed design with the flow's parasitics
#      (6_final.spef, OpenRCX), and the corner's SDF (OpenSTA's write_sdf);
#   3. the detailed router's DRC report (5_route_drc.rpt), its count checked against the
#      router's last 'Number of violations' in its log;
#   4. check_antennas on the final database (flow/antenna.tcl);
#   5. rtl/gain_seq_tb.sv on the final netlist (6_final.v) with the kit's cell models
#      (primitives and cells) and each corner's SDF: Icarus with -gspecify, -ginterconnect
#      and $sdf_annotate. Icarus evaluates no timing checks (it says so); the timing checks
#      are OpenSTA's in step 2.
# Prints only its figures, one 'name = number' line each, on stdout; the tools' output goes to
# build/seq_flow/. Exits non-zero when any step fails, a report is missing, or a figure can't
# be read: no figure is ever printed in place of one that was not measured.
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)
: "${PDK_ROOT:=/opt/pdk}"
export PDK_ROOT
cores=${FLOW_CORES:-2}

res=build/flow/results/sky130hd/gain_seq/base
rep=build/flow/reports/sky130hd/gain_seq/base
logs=build/flow/logs/sky130hd/gain_seq/base
out=build/seq_flow
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
cell_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
declare -A lib=(
  [slow]=$lib_dir/sky130_fd_sc_hd__ss_n40C_1v60.lib
  [fast]=$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib
)

declare -A setup hold gate
die() { echo "seq_flow: $*" >&2; exit 1; }
for tool in make openroad iverilog vvp; do
  command -v "$tool" >/dev/null || die "$tool not found"
done
# the corners' Liberty must be the flow's (flow/config.mk)
for c in slow fast; do
  up=${c^^}
  grep -q "^export ${up}_LIB_FILES *= *\$(SC_LIB_DIR)/$(basename "${lib[$c]}")\$" flow/config.mk ||
    die "flow/config.mk's ${up}_LIB_FILES is not $(basename "${lib[$c]}")"
done

# one number from one line: the line must be there exactly once
number() {  # number FILE REGEX(with one group) WHAT
  local n
  n=$(grep -cE "$2" "$1" || true)
  [ "$n" = 1 ] || die "$3: $n lines match in $1, expected 1"
  sed -nE "s/$2/\1/p" "$1"
}

rm -rf "$out"
mkdir -p "$out"

# 1. the flow
make -s flow-clean
if ! make flow FLOW_CORES="$cores" > "$out/flow.log" 2>&1; then
  tail -n 40 "$out/flow.log" >&2
  die "the flow failed, see $out/flow.log"
fi
for f in 1_2_yosys.v 6_final.odb 6_final.v 6_final.spef 6_final.gds; do
  test -s "$res/$f" || die "the flow left no $res/$f"
done

# 2. timing and SDF, one corner a session
for c in slow fast; do
  GS_LIB=${lib[$c]} GS_ODB=$res/6_final.odb GS_SPEF=$res/6_final.spef \
  GS_SDC=flow/constraint.sdc GS_SDF=$out/$c.sdf GS_REPORT=$out/${c}_paths.rpt \
    openroad -no_init -threads 1 -exit flow/sta.tcl > "$out/${c}_sta.log" 2>&1 ||
    { tail -n 20 "$out/${c}_sta.log" >&2; die "timing at the $c corner failed"; }
  grep -E '^(\[ERROR|Error)' "$out/${c}_sta.log" >&2 && die "errors in $out/${c}_sta.log"
  setup[$c]=$(number "$out/${c}_sta.log" '^slack setup (-?[0-9]+\.[0-9]+)$' "$c setup slack")
  hold[$c]=$(number "$out/${c}_sta.log" '^slack hold (-?[0-9]+\.[0-9]+)$' "$c hold slack")
  test -s "$out/$c.sdf" || die "no SDF for the $c corner"
  grep -qE '\(IOPATH [A-Z_0-9]+ [A-Z_0-9]+ .*\([0-9.]+:[0-9.]+:[0-9.]+\)' "$out/$c.sdf" ||
    die "$out/$c.sdf has no IOPATH delay with a typical value"
done

# 3. routing DRC: the router's report and its log must agree
drc_rpt=$rep/5_route_drc.rpt
test -f "$drc_rpt" || die "no detailed-routing DRC report ($drc_rpt)"
drc=$(grep -cE '^ *violation type:' "$drc_rpt" || true)
last=$(grep -E 'Number of violations = [0-9]+\.?$' "$logs/5_2_route.log" | tail -n 1 |
       sed -nE 's/.*Number of violations = ([0-9]+)\.?$/\1/p')
[ -n "$last" ] || die "no 'Number of violations' in $logs/5_2_route.log"
[ "$last" = "$drc" ] || die "the router's log says $last violations, its report lists $drc"

# 4. antennas on the final design
GS_ODB=$res/6_final.odb GS_REPORT=$out/antenna.rpt \
  openroad -no_init -threads 1 -exit flow/antenna.tcl > "$out/antenna.log" 2>&1 ||
  { tail -n 20 "$out/antenna.log" >&2; die "check_antennas failed"; }
ant_nets=$(number "$out/antenna.log" '^\[INFO ANT-0002\] Found ([0-9]+) net violations\.$' "antenna nets")
ant_pins=$(number "$out/antenna.log" '^\[INFO ANT-0001\] Found ([0-9]+) pin violations\.$' "antenna pins")
returned=$(number "$out/antenna.log" '^antenna nets returned ([0-9]+)$' "check_antennas' count")
[ "$returned" = "$ant_nets" ] || die "check_antennas returned $returned, reported $ant_nets nets"

# 5. the RTL testbench on the final netlist with each corner's SDF
for c in slow fast; do
  vvp_file=$out/gain_seq_tb_$c.vvp
  if ! iverilog -g2012 -gspecify -ginterconnect -DGATE_NETLIST -DSDF_FILE="\"$root/$out/$c.sdf\"" \
       -s gain_seq_tb -o "$vvp_file" "$cell_dir/primitives.v" "$cell_dir/sky130_fd_sc_hd.v" \
       "$res/6_final.v" rtl/gain_seq_tb.sv > "$out/gate_${c}_compile.log" 2>&1; then
    tail -n 20 "$out/gate_${c}_compile.log" >&2; die "the gate-level compile ($c) failed"
  fi
  vvp -n "$vvp_file" > "$out/gate_$c.log" 2>&1 || die "the gate-level run ($c) failed, see $out/gate_$c.log"
  # SDF: the only messages allowed are Icarus's 'TIMINGCHECK not supported' and its
  # 'Chosen value not defined' on the two header lines that OpenSTA writes as (a::b)
  while IFS= read -r msg; do
    case "$msg" in
      *"TIMINGCHECK not supported."*) ;;
      "SDF ERROR: "*": Chosen value not defined.")
        line=$(sed -nE 's/^SDF ERROR: [^:]+:([0-9]+): .*/\1/p' <<<"$msg")
        sed -n "${line}p" "$out/$c.sdf" | grep -qE '^ *\((VOLTAGE|TEMPERATURE) ' ||
          die "SDF annotation ($c): $msg" ;;
      *) die "SDF annotation ($c): $msg" ;;
    esac
  done < <(grep -E '^SDF (ERROR|WARNING)' "$out/gate_$c.log" || true)
  grep '^FAIL' "$out/gate_$c.log" >&2 || true
  gate[$c]=$(number "$out/gate_$c.log" '^failures = ([0-9]+)$' "gate-level failures ($c)")
done

echo "setup_slack_slow_ns = ${setup[slow]}"
echo "hold_slack_slow_ns = ${hold[slow]}"
echo "setup_slack_fast_ns = ${setup[fast]}"
echo "hold_slack_fast_ns = ${hold[fast]}"
echo "drc_violations = $drc"
echo "antenna_violations = $ant_nets"
echo "antenna_pin_violations = $ant_pins"
echo "gate_failures_slow = ${gate[slow]}"
echo "gate_failures_fast = ${gate[fast]}"
