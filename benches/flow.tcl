source [file join [file dirname [info script]] .. scripts measure.tcl]
source [file join [file dirname [info script]] .. scripts reports.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]

# a folder of reports from elsewhere, for the tests, or a fresh run of the flow
if {[info exists env(FLOW_REPORTS)]} {
    set reports $env(FLOW_REPORTS)
} else {
    if {[catch {exec [info nameofexecutable] [file join $root flow run.tcl] 2>@1} output]} {
        puts $output
        exit 1
    }
    set reports [file join $root build flow reports sky130hd sequencer base]
}

set violations [expr {[reports::route_violations [file join $reports 5_route_drc.rpt]]
    + [reports::drc_items [file join $reports 6_drc.lyrdb]]
    + [reports::antenna_violations [file join $reports antenna.rpt]]}]
set slow [reports::slacks [file join $reports timing_slow.rpt]]
set fast [reports::slacks [file join $reports timing_fast.rpt]]

measure::figure violations $violations
measure::figure setup_slack_ns [reports::least [dict get $slow setup] [dict get $fast setup]]
measure::figure hold_slack_ns [reports::least [dict get $slow hold] [dict get $fast hold]]
