source scripts/measure.tcl
source scripts/stress.tcl

set dir $env(SIGNOFF_DIR)
set waves [measure::read_raw [file join $dir hold.raw]]
set T [dict get $waves time]
set netlist [list [file join $dir run.sp] [file join $dir cells.spice]]

# a: idle, b: receive
set stresses {}
foreach side {a b} {
    set devices [stress::devices $netlist x$side *g5v0d10v5*]
    lassign [stress::worst $waves $devices [lindex $T 0] [lindex $T end]] volts device quantity time
    puts "worst $side: $device $quantity"
    lappend stresses $volts
}
measure::figure hold_stress_v [tcl::mathfunc::max {*}$stresses]
stress::rating_figures $netlist {xa xb} $waves [lindex $T 0] [lindex $T end]
