# Sign-off timing of the routed jacmod_test at one corner: the corner's own
# Liberty, the routed parasitics and 5% derates. Run by run.sh once a corner.
foreach name {JACMOD_RESULTS JACMOD_LIBERTY JACMOD_SDC JACMOD_REPORT} {
  if {![info exists ::env($name)]} {
    puts stderr "timing.tcl: $name is not set"
    exit 1
  }
}
set results $::env(JACMOD_RESULTS)

read_db $results/6_final.odb
read_liberty $::env(JACMOD_LIBERTY)

set ::clock_tree_built 1
read_sdc $::env(JACMOD_SDC)
set_timing_derate -early 0.95
set_timing_derate -late 1.05
read_spef $results/6_final.spef

# TEST and the release synchronizer reach the reset pins of most registers
sta::set_recovery_removal_checks_enabled 1

# Sections are marked for flow_report.py, which reads them by name.
set report $::env(JACMOD_REPORT)
proc section {report name} {
  set file [open $report a]
  puts $file "== $name"
  close $file
}
close [open $report w]

section $report "check setup"
check_setup -verbose >> $report

section $report "worst slack"
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report

section $report "limits"
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report

section $report "parasitics"
report_parasitic_annotation -report_unannotated >> $report

section $report "paths"
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 4 >> $report
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 4 >> $report
exit 0
