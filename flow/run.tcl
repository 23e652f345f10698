set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build flow]
set cores [expr {[info exists env(FLOW_CORES)] ? $env(FLOW_CORES) : 2}]
if {![info exists env(FLOW_HOME)]} {
    error "flow: FLOW_HOME is not set"
}
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set env(SEQUENCER_ROOT) $root

# a stale run must not stand in for this one
file delete -force $work
file mkdir $work
set make [list make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
    WORK_HOME=$work NUM_CORES=$cores]
if {[catch {exec {*}$make finish >& [file join $work flow.log]}]} {
    exec tail -30 [file join $work flow.log] >@ stdout
    error "flow: the stock flow failed, see build/flow/flow.log"
}
if {[catch {exec {*}$make drc >& [file join $work drc.log]}]} {
    exec tail -30 [file join $work drc.log] >@ stdout
    error "flow: the flow's DRC failed, see build/flow/drc.log"
}

set results [file join $work results sky130hd sequencer base]
set reports [file join $work reports sky130hd sequencer base]

# antenna rule on the routed block
set script [file join $work antenna.tcl]
set channel [open $script w]
puts $channel "read_db [file join $results 6_final.odb]"
puts $channel "check_antennas"
puts $channel "exit"
close $channel
if {[catch {exec openroad -no_init -no_splash -exit $script > [file join $reports antenna.rpt] 2>@1}]} {
    exec tail -20 [file join $reports antenna.rpt] >@ stdout
    error "flow: check_antennas failed"
}

# one corner loaded at a time
set libraries [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
foreach {corner library} {slow sky130_fd_sc_hd__ss_100C_1v60.lib fast sky130_fd_sc_hd__ff_n40C_1v95.lib} {
    set script [file join $work sta_$corner.tcl]
    set channel [open $script w]
    puts $channel "read_liberty [file join $libraries $library]"
    puts $channel "read_verilog [file join $results 6_final.v]"
    puts $channel "link_design sequencer"
    puts $channel "read_spef [file join $results 6_final.spef]"
    puts $channel "read_sdc [file join $results 6_final.sdc]"
    puts $channel "set_propagated_clock \[all_clocks\]"
    puts $channel "set_timing_derate -early 0.95"
    puts $channel "set_timing_derate -late 1.05"
    puts $channel "set sta_recovery_removal_checks_enabled 1"
    puts $channel "report_checks -path_delay max -format full_clock_expanded"
    puts $channel "report_checks -path_delay min -format full_clock_expanded"
    puts $channel "puts \"setup_slack_ns \[sta::format_time \[sta::worst_slack_cmd max\] 4\]\""
    puts $channel "puts \"hold_slack_ns \[sta::format_time \[sta::worst_slack_cmd min\] 4\]\""
    puts $channel "exit"
    close $channel
    set report [file join $reports timing_$corner.rpt]
    if {[catch {exec sta -no_init -no_splash -exit $script > $report 2>@1}]} {
        exec tail -20 $report >@ stdout
        error "flow: OpenSTA failed at the $corner corner"
    }
}
