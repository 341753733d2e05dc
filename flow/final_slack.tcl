# worst slack at each corner, in the flow's final session

set report [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
set out [open $report w]
foreach corner $::env(CORNERS) {
    set scene [sta::find_scene $corner]
    set setup [sta::worst_slack_scene $scene max]
    set hold [sta::worst_slack_scene $scene min]
    puts $out [format "%s setup_slack_ns %.4f" $corner [expr {$setup * 1e9}]]
    puts $out [format "%s hold_slack_ns %.4f" $corner [expr {$hold * 1e9}]]
}
close $out
