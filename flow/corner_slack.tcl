# Worst slack of each check at the corner that binds it, on the final extraction
set corner_report $::env(REPORTS_DIR)/6_corner_slack.rpt

set channel [open $corner_report w]
puts $channel "setup slow"
close $channel
report_checks -path_delay max -scenes slow -format slack_only -digits 4 >> $corner_report

set channel [open $corner_report a]
puts $channel "hold fast"
close $channel
report_checks -path_delay min -scenes fast -format slack_only -digits 4 >> $corner_report
