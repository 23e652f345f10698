source scripts/measure.tcl
source scripts/stress.tcl

set dir $env(SIGNOFF_DIR)
set waves [measure::read_raw [file join $dir conflict.raw]]
set T [dict get $waves time]
set out [measure::wave $waves out]
set supply [measure::wave $waves vhv]
set current [measure::wave $waves i(vhv)]

set clock 24.04e-9
set start 1500e-9
set both_from_high [expr {$start + 8 * $clock}]
set reset [expr {$start + 28 * $clock}]
set both_from_low [expr {$start + 36 * $clock}]

set netlist [list [file join $dir run.sp] [file join $dir cells.spice]]
set devices [stress::devices $netlist xdut *g5v0d10v5*]
lassign [stress::worst $waves $devices [expr {$start - 100e-9}] [lindex $T end]] volts device quantity time
puts "worst: $device $quantity at [format %.1f [expr {$time * 1e9}]] ns"
measure::figure conflict_stress_v $volts

# both asserted leaves the low side on, so out ends at vss either way
set level [measure::at $T $supply $both_from_high]
measure::figure conflict_both_from_high_v [measure::at $T $out [expr {$both_from_high + 8 * $clock}]]
measure::figure conflict_both_from_low_v [measure::at $T $out [expr {$both_from_low + 8 * $clock}]]

# a reset in mid-pulse turns the pulse into a clean falling edge
measure::figure conflict_reset_fall_ns [expr {1e9 * [measure::edge $T $out [expr {0.1 * $level}] [expr {0.9 * $level}] fall $reset]}]

# supply current in the two windows with both inputs asserted, where a shoot-through would show
set peaks {}
foreach from [list $both_from_high $both_from_low] {
    lappend peaks [expr {-1e3 * [measure::minimum $T $current $from [expr {$from + 8 * $clock}]]}]
}
measure::figure conflict_supply_ma [tcl::mathfunc::max {*}$peaks]
