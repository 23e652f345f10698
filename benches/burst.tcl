source scripts/measure.tcl
source scripts/stress.tcl

set dir $env(SIGNOFF_DIR)
set waves [measure::read_raw [file join $dir burst.raw]]
set T [dict get $waves time]
set out [measure::wave $waves out]
set supply [measure::wave $waves vhv]
set foot [measure::wave $waves xdut.foot]

# sequencer timing of the deck
set clock 24.04e-9
set start 1500e-9
set bursts [list $start [expr {$start + 112 * $clock}]]

# amplitude and edges, cycle by cycle
set swings {}
set rises {}
set falls {}
foreach burst $bursts {
    for {set cycle 0} {$cycle < 4} {incr cycle} {
        set up [expr {$burst + 16 * $cycle * $clock}]
        set down [expr {$up + 8 * $clock}]
        set high [measure::at $T $out $down]
        set low [measure::at $T $out $up]
        set level [measure::at $T $supply $down]
        lappend swings [expr {100.0 * ($high - $low) / $level}]
        lappend rises [measure::edge $T $out [expr {0.1 * $level}] [expr {0.9 * $level}] rise $up]
        lappend falls [measure::edge $T $out [expr {0.1 * $level}] [expr {0.9 * $level}] fall $down]
    }
}
measure::figure amplitude_pct [tcl::mathfunc::min {*}$swings]
measure::figure rise_ns [expr {1e9 * [tcl::mathfunc::max {*}$rises]}]
measure::figure fall_ns [expr {1e9 * [tcl::mathfunc::max {*}$falls]}]

# every g5v0d10v5 device of the channel, from the first burst to the end
set netlist [list [file join $dir run.sp] [file join $dir cells.spice]]
set devices [stress::devices $netlist xdut *g5v0d10v5*]
lassign [stress::worst $waves $devices [expr {$start - 100e-9}] [lindex $T end]] volts device quantity time
puts "worst: $device $quantity at [format %.1f [expr {$time * 1e9}]] ns"
measure::figure stress_v $volts
stress::rating_figures $netlist xdut $waves [expr {$start - 100e-9}] [lindex $T end]

# preamplifier input over each burst, its guards and the first 500 ns of receive
set lowest {}
set highest {}
foreach burst $bursts from [list $start [expr {$start + 106 * $clock}]] {
    set until [expr {$burst + 82 * $clock + 500e-9}]
    lappend lowest [measure::minimum $T $foot $from $until]
    lappend highest [measure::maximum $T $foot $from $until]
}
measure::figure rx_in_min_v [tcl::mathfunc::min {*}$lowest]
measure::figure rx_in_max_v [tcl::mathfunc::max {*}$highest]
