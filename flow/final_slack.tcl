# =============================================================================
# final_slack.tcl        worst setup and hold slack of each corner
# =============================================================================

set handle [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
puts $handle "# worst slack in ns, routed parasitics, SDC derates"
foreach corner $::env(CORNERS) {
    set scene [sta::find_scene $corner]
    foreach {check side} {setup max hold min} {
        set slack [sta::time_sta_ui [sta::worst_slack_scene $scene $side]]
        puts $handle [format "%-6s %-5s %.4f" $corner $check $slack]
    }
}
close $handle
