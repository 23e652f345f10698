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
set start 3300e-9
set bursts [list $start [expr {$start + 112 * $clock}]]

# first rising edge of each start after the main run
set first_rise 20e-9
set exit_rise [expr {$first_rise + 6 * $clock}]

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

# labels of the floating nodes, from the table in the deck's control block
proc floating_labels {path} {
    if {![file readable $path]} {
        measure::fail "no deck at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text " " text
    if {![regexp {\n\s*set\s+floating\s*=\s*\(([^)]*)\)} $text -> table]} {
        measure::fail "$path has no table of floating nodes"
    }
    set words [regexp -all -inline {\S+} $table]
    if {[llength $words] == 0 || [llength $words] % 5 != 0} {
        measure::fail "the table of floating nodes in $path does not hold five words a node"
    }
    set labels {}
    foreach {label node reference low high} $words {
        if {![string is double -strict $low] || ![string is double -strict $high] || $low >= $high} {
            measure::fail "floating node $label has no range from $low to $high"
        }
        lappend labels $label
    }
    return $labels
}

# every start with its raw file, its stress window and the first rising edge it must cover
set starts [list main burst.raw [expr {$start - 100e-9}] $start]
lappend starts idle burst_idle.raw 0.0 $first_rise
foreach label [floating_labels [file join $dir run.sp]] {
    foreach end {low high} {
        lappend starts ${label}_$end burst_${label}_$end.raw 0.0 $first_rise
    }
}
lappend starts receive burst_receive.raw 0.0 $exit_rise

# every g5v0d10v5 device of the channel over each start, which must reach a clock past its first falling edge
set netlist [list [file join $dir run.sp] [file join $dir cells.spice]]
set devices [stress::devices $netlist xdut *g5v0d10v5*]
set worst {-1}
foreach {name file from rise} $starts {
    set run [expr {$name eq "main" ? $waves : [measure::read_raw [file join $dir $file]]}]
    set time [dict get $run time]
    set needed [expr {$rise + 9 * $clock}]
    if {[lindex $time end] < $needed} {
        measure::fail "start $name ends at [format %.1f [expr {[lindex $time end] * 1e9}]] ns, before its first falling edge is over"
    }
    lassign [stress::worst $run $devices $from [lindex $time end]] volts device quantity when
    puts "start $name: $device $quantity [format %.3f $volts] V at [format %.1f [expr {$when * 1e9}]] ns"
    if {$volts > [lindex $worst 0]} {
        set worst [list $volts $name $device $quantity $when]
    }
}
lassign $worst volts name device quantity when
puts "worst: $name $device $quantity at [format %.1f [expr {$when * 1e9}]] ns"
measure::figure stress_v $volts
stress::rating_figures $netlist xdut $waves [expr {$start - 100e-9}] [lindex $T end]

# preamplifier input over each burst of the main run, its guards and the first 500 ns of receive
set lowest {}
set highest {}
foreach burst $bursts from [list $start [expr {$start + 106 * $clock}]] {
    set until [expr {$burst + 82 * $clock + 500e-9}]
    lappend lowest [measure::minimum $T $foot $from $until]
    lappend highest [measure::maximum $T $foot $from $until]
}
measure::figure rx_in_min_v [tcl::mathfunc::min {*}$lowest]
measure::figure rx_in_max_v [tcl::mathfunc::max {*}$highest]
