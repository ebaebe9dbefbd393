# Power of the routed gain_seq at 20 MHz (make flow-power): the typical Liberty (tt, 1.80 V,
# 25 C), the flow's final database and parasitics (6_final.spef), the SDC read with the tree
# built, and one activity assumption per session (GS_ACTIVITY):
#   vcd      the activity of the gate-level testbench (GS_VCD, scope GS_SCOPE): sequences of
#            the self-test back to back, each 0.75-0.8 us of searching in about 1.25 us;
#   input01  OpenSTA's default: every input 0.1 transitions a clock cycle, propagated;
#   idle     clock running at 20 MHz, every other input held (no self-test running).
# Environment: GS_LIB, GS_ODB, GS_SPEF, GS_SDC, GS_ACTIVITY, and for vcd GS_VCD, GS_SCOPE.
foreach v {GS_LIB GS_ODB GS_SPEF GS_SDC GS_ACTIVITY} {
  if {![info exists ::env($v)] || $::env($v) eq ""} { error "power.tcl: $v is not set" }
}
read_liberty $::env(GS_LIB)
read_db $::env(GS_ODB)
read_spef $::env(GS_SPEF)
set ::clock_tree_built 1
source $::env(GS_SDC)
switch $::env(GS_ACTIVITY) {
  vcd     { read_vcd -scope $::env(GS_SCOPE) $::env(GS_VCD) }
  input01 { }
  idle    { set_power_activity -input -activity 0 }
  default { error "power.tcl: GS_ACTIVITY is vcd, input01 or idle" }
}
puts "activity: $::env(GS_ACTIVITY)"
report_power -digits 4
