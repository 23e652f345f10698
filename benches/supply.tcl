source scripts/measure.tcl
source scripts/stress.tcl

set dir $env(SIGNOFF_DIR)
set waves [measure::read_raw [file join $dir supply.raw]]
set T [dict get $waves time]
set netlist [list [file join $dir run.sp] [file join $dir cells.spice]]
# a transient from uic has no point at zero
set start [lindex $T 0]
set stop [lindex $T end]

# a: vhv first, b: vdd first
set stresses {}
set lowest {}
set highest {}
foreach side {a b} {
    set devices [stress::devices $netlist x$side *g5v0d10v5*]
    lassign [stress::worst $waves $devices $start $stop] volts device quantity time
    puts "worst $side: $device $quantity at [format %.1f [expr {$time * 1e9}]] ns"
    lappend stresses $volts
    set foot [measure::wave $waves x$side.foot]
    lappend lowest [measure::minimum $T $foot $start $stop]
    lappend highest [measure::maximum $T $foot $start $stop]
}
measure::figure supply_stress_v [tcl::mathfunc::max {*}$stresses]
stress::rating_figures $netlist {xa xb} $waves $start $stop
measure::figure supply_in_max_v [tcl::mathfunc::max {*}$highest]
measure::figure supply_in_min_v [tcl::mathfunc::min {*}$lowest]

# out with vhv alone, just before vdd arrives
measure::figure supply_out_float_v [measure::at $T [measure::wave $waves outa] 3000e-9]
