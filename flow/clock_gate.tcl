# Setup and hold of the clock gate's enable

set gate_enable [get_pins clock_gate.icg/GATE]
set report $::env(REPORTS_DIR)/6_clock_gate.rpt
report_checks -to $gate_enable -path_delay max -format full_clock_expanded > $report
report_checks -to $gate_enable -path_delay min -format full_clock_expanded >> $report
