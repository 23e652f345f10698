source scripts/measure.tcl
source scripts/stress.tcl

set dir $env(SIGNOFF_DIR)
set waves [measure::read_raw [file join $dir dropout.raw]]
set T [dict get $waves time]
set netlist [list [file join $dir run.sp] [file join $dir cells.spice]]

# from just before the burst to the end, well after vdd has gone
set start 3200e-9
set stop [lindex $T end]

# l: vdd lost in a low half, h: late in a high half
set stresses {}
set lowest {}
set highest {}
foreach side {l h} {
    set devices [stress::devices $netlist x$side *g5v0d10v5*]
    lassign [stress::worst $waves $devices $start $stop] volts device quantity time
    puts "worst $side: $device $quantity at [format %.1f [expr {$time * 1e9}]] ns"
    lappend stresses $volts
    set foot [measure::wave $waves x$side.foot]
    lappend lowest [measure::minimum $T $foot $start $stop]
    lappend highest [measure::maximum $T $foot $start $stop]
}
measure::figure dropout_stress_v [tcl::mathfunc::max {*}$stresses]
stress::rating_figures $netlist {xl xh} $waves $start $stop
measure::figure dropout_in_min_v [tcl::mathfunc::min {*}$lowest]
measure::figure dropout_in_max_v [tcl::mathfunc::max {*}$highest]
