# Routed pll_ctrl at one corner with on-chip derate
set corner $::env(STA_CORNER)
set derate_pct 5

source $::env(PLATFORM_TCL)
foreach library $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $library
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

set_timing_derate -early [expr {1.0 - $derate_pct / 100.0}]
set_timing_derate -late [expr {1.0 + $derate_pct / 100.0}]

set report $::env(REPORTS_DIR)/7_sta_$corner.rpt
set channel [open $report w]
puts $channel "corner $corner"
puts $channel "derate_pct $derate_pct"
puts $channel "time_unit [sta::unit_scale_abbrev_suffix time]"
close $channel

report_worst_slack -max -digits 3 >> $report
report_worst_slack -min -digits 3 >> $report
check_setup -verbose >> $report
report_checks -path_delay max -format full_clock_expanded -digits 3 >> $report
report_checks -path_delay min -format full_clock_expanded -digits 3 >> $report

# power with fb_clk locked to the reference
set ref_period [get_property [get_clocks ref_clk] period]
create_clock -name fb_clk -period $ref_period [get_ports fb_clk]
set_propagated_clock [get_clocks fb_clk]
report_power -digits 4 >> $report

set channel [open $report a]
puts $channel "sta finished"
close $channel
