source [file join [file dirname [info script]] .. scripts measure.tcl]
source [file join [file dirname [info script]] .. scripts settling.tcl]
source [file join [file dirname [info script]] .. scripts stress.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    error "channel: SIGNOFF_DIR is not set"
}
set waves [measure::read_raw [file join $env(SIGNOFF_DIR) channel.raw]]
set time [dict get $waves time]
foreach node {out vout rx vdd vhv echo} {
    set $node [measure::wave $waves $node]
}
set end [lindex $time end]
set vdd_level [measure::at $time $vdd $end]

# switch to receive at the rx pin
set rx_rise [lindex [measure::crossings $time $rx [expr {$vdd_level / 2}] rise] 0]
if {$rx_rise eq ""} {
    error "channel: rx never rises"
}

# pulses of the burst
set pulses 0
set burst [measure::crossings $time $out [expr {[measure::at $time $vhv $rx_rise] / 2}] either [lindex $time 0] $rx_rise]
for {set i 0} {$i < [llength $burst] - 1} {incr i} {
    set start [lindex $burst $i]
    set stop [lindex $burst [expr {$i + 1}]]
    set middle [expr {($start + $stop) / 2}]
    if {[measure::at $time $out $middle] < [measure::at $time $vhv $middle] / 2} {
        continue
    }
    set height [measure::maximum $time $out $start $stop]
    if {$height >= 0.95 * [measure::at $time $vhv $middle]} {
        incr pulses
    }
}

# quiescent output after the echo has died away
set quiet_start [expr {$end - 1e-6}]
set echo_stop [lindex [measure::crossings $time $echo 0 either] end]
if {$echo_stop eq "" || $echo_stop > $quiet_start - 1e-6} {
    error "channel: the echo does not end 1 us before the quiet window"
}
set quiescent [measure::average $time $vout $quiet_start $end]

# recovery 2 us into receive
set recovery [expr {1000 * abs([measure::at $time $vout [expr {$rx_rise + 2e-6}]] - $quiescent)}]

# blind time, from the switch to receive until vout stays within 50 mV, up to the echo's start
set echo_start [lindex [measure::crossings $time $echo 0.01 rise $rx_rise $end] 0]
if {$echo_start eq ""} {
    error "channel: no echo after the switch to receive"
}
set blind [expr {[measure::settling $time $vout $quiescent 0.05 $rx_rise $echo_start] - $rx_rise}]

# echo cycles at full amplitude, less the first two while the transducer settles
set starts [measure::crossings $time $echo 0 rise $rx_rise $end]
set peak [measure::maximum $time $echo $rx_rise $end]
set steady {}
foreach start [lrange $starts 0 end-1] stop [lrange $starts 1 end] {
    if {[measure::maximum $time $echo $start $stop] >= 0.999 * $peak} {
        lappend steady $start $stop
    }
}
set steady [lrange $steady 4 end]
if {[llength $steady] < 8} {
    error "channel: fewer than four steady echo cycles"
}
set window_start [lindex $steady 0]
set window_stop [lindex $steady end]
set frequency [expr {([llength $steady] / 2) / ($window_stop - $window_start)}]
set current [expr {1e-6 * [measure::amplitude $time $echo $frequency $window_start $window_stop]}]
set response [measure::amplitude $time $vout $frequency $window_start $window_stop]

measure::figure pulses $pulses
measure::figure echo_dbohm [expr {20 * log10($response / $current)}]
measure::figure recovery_mv $recovery
measure::figure blind_us [expr {1e6 * $blind}]

# ratings over the whole run, which starts from zero
set netlist [list [file join $env(SIGNOFF_DIR) run.sp] [file join $env(SIGNOFF_DIR) cells.spice]]
stress::rating_figures $netlist xdut $waves [lindex $time 0] $end
