# Sign-off timing of the routed gain_seq at one corner (benches/seq_flow.sh runs it once for
# each corner, in its own openroad session, so no corner's latency mixes with another's):
# the corner's Liberty, the flow's final database and its parasitics (OpenRCX, 6_final.spef),
# the SDC read with the tree built. Prints two lines for the bench, 'slack setup NS' and
# 'slack hold NS' (worst, in ns), then writes the corner's SDF for the gate-level run.
# Environment: GS_LIB, GS_ODB, GS_SPEF, GS_SDC, GS_SDF, GS_REPORT.
foreach v {GS_LIB GS_ODB GS_SPEF GS_SDC GS_SDF GS_REPORT} {
  if {![info exists ::env($v)] || $::env($v) eq ""} { error "sta.tcl: $v is not set" }
}
read_liberty $::env(GS_LIB)
read_db $::env(GS_ODB)
read_spef $::env(GS_SPEF)
set ::clock_tree_built 1
source $::env(GS_SDC)

# every net annotated from the SPEF, every endpoint constrained but the synchroniser's resets
report_parasitic_annotation -report_unannotated
check_setup -verbose

# Worst slacks, setup and recovery (max) and hold and removal (min), with OpenSTA's default of
# no timing through the flip-flops' clear arcs (the flow repaired so): the only launch through
# them is rst_n's assertion, asynchronous and false in the SDC.
foreach {side name} {max setup min hold} {
  set slack [sta::worst_slack_cmd $side]
  if {![string is double -strict $slack] || abs($slack) > 1e-3} {
    error "sta.tcl: no $name slack (got '$slack'): no constrained path"
  }
  puts [format "slack %s %.4f" $name [sta::time_sta_ui $slack]]
}
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 3 \
  > $::env(GS_REPORT)
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 3 \
  >> $::env(GS_REPORT)
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $::env(GS_REPORT)

# The SDF: the clear arcs' delays too (reset's assertion in the gate-level run), typical
# values present (Icarus annotates the middle of min:typ:max).
set ::sta_preset_clear_arcs_enabled 1
write_sdf -digits 4 -include_typ $::env(GS_SDF)
