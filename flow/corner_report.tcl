# ==============================================================================
# corner_report.tcl   Worst and total negative slack at each corner
# ==============================================================================
# Runs at the end of the flow's final report, on the extracted parasitics and
# the final SDC with its derate.

set report [open [file join $::env(REPORTS_DIR) 6_corner_slack.rpt] w]

puts $report [format "%-8s %-6s %12s %12s" corner check worst_ns tns_ns]
foreach corner $::env(CORNERS) {
    foreach {check delay} {setup -max hold -min} {
        set worst [sta::worst_slack -corner $corner $delay]
        set tns   [sta::total_negative_slack -corner $corner $delay]
        puts $report [format "%-8s %-6s %12.4f %12.4f" $corner $check $worst $tns]
    }
}

close $report
