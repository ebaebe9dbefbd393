# Antenna check of the routed gain_seq (benches/seq_flow.sh): check_antennas on the flow's
# final database, with the kit's antenna rules from its technology LEF. OpenROAD reports
# 'Found N net violations' (ANT-0002) and 'Found N pin violations' (ANT-0001); the bench
# reads both. Environment: GS_ODB, GS_REPORT.
foreach v {GS_ODB GS_REPORT} {
  if {![info exists ::env($v)] || $::env($v) eq ""} { error "antenna.tcl: $v is not set" }
}
read_db $::env(GS_ODB)
set nets [check_antennas -report_file $::env(GS_REPORT)]
puts "antenna nets returned $nets"
