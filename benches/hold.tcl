source scripts/measure.tcl
source scripts/stress.tcl

set dir $env(SIGNOFF_DIR)
set waves [measure::read_raw [file join $dir hold.raw]]
set T [dict get $waves time]
set netlist [list [file join $dir run.sp] [file join $dir cells.spice]]

# a: idle, b: receive, c: tx_high held
set worst [dict create]
foreach side {a b c} {
    set devices [stress::devices $netlist x$side *g5v0d10v5*]
    lassign [stress::worst $waves $devices [lindex $T 0] [lindex $T end]] volts device quantity time
    puts "worst $side: $device $quantity [format %.3f $volts] V"
    dict set worst $side $volts
}
measure::figure hold_stress_v [expr {max([dict get $worst a], [dict get $worst b])}]

# the held states, with either side of the stack on
measure::figure held_stress_v [expr {max([dict get $worst a], [dict get $worst c])}]
stress::rating_figures $netlist {xa xb xc} $waves [lindex $T 0] [lindex $T end]
