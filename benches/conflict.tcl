source scripts/measure.tcl
source scripts/stress.tcl

set dir $env(SIGNOFF_DIR)
set waves [measure::read_raw [file join $dir conflict.raw]]
set T [dict get $waves time]
set out [measure::wave $waves out]
set supply [measure::wave $waves vhv]
set current [measure::wave $waves i(vhv)]

set clock 24.04e-9
set start 3300e-9
set both_from_high [expr {$start + 8 * $clock}]
set reset [expr {$start + 28 * $clock}]
set both_from_low [expr {$start + 36 * $clock}]
set receive [expr {$start + 56 * $clock}]

set netlist [list [file join $dir run.sp] [file join $dir cells.spice]]
set devices [stress::devices $netlist xdut *g5v0d10v5*]
lassign [stress::worst $waves $devices [expr {$start - 100e-9}] [lindex $T end]] volts device quantity time
puts "worst: $device $quantity at [format %.1f [expr {$time * 1e9}]] ns"
measure::figure conflict_stress_v $volts
stress::rating_figures $netlist xdut $waves [expr {$start - 100e-9}] [lindex $T end]

# both asserted leaves the low side on, so out ends at vss either way
set level [measure::at $T $supply $both_from_high]
measure::figure conflict_both_from_high_v [measure::at $T $out [expr {$both_from_high + 8 * $clock}]]
measure::figure conflict_both_from_low_v [measure::at $T $out [expr {$both_from_low + 8 * $clock}]]

# a reset in mid-pulse turns the pulse into a clean falling edge
measure::figure conflict_reset_fall_ns [expr {1e9 * [measure::edge $T $out [expr {0.1 * $level}] [expr {0.9 * $level}] fall $reset]}]

# preamplifier input from rx rising in a high half to the end of the run
set foot [measure::wave $waves xdut.foot]
measure::figure conflict_in_min_v [measure::minimum $T $foot $receive [lindex $T end]]
measure::figure conflict_in_max_v [measure::maximum $T $foot $receive [lindex $T end]]

# supply current in the two windows with both inputs asserted, where a shoot-through would show
set peaks {}
foreach from [list $both_from_high $both_from_low] {
    lappend peaks [expr {-1e3 * [measure::minimum $T $current $from [expr {$from + 8 * $clock}]]}]
}
measure::figure conflict_supply_ma [tcl::mathfunc::max {*}$peaks]

# non-overlap: from the outgoing input device's gate passing the drive at which that device
# carries 0.1 mA to the incoming input device reaching 0.1 mA
set threshold 0.1e-3
set pmos [measure::wave $waves {i(@m.xdut.xdrv.xmp1.msky130_fd_pr__pfet_g5v0d10v5[id])}]
set nmos [measure::wave $waves {i(@m.xdut.xdrv.xmn1.msky130_fd_pr__nfet_g5v0d10v5[id])}]
set pmos [lmap value $pmos {expr {abs($value)}}]
set nmos [lmap value $nmos {expr {abs($value)}}]
set h1 [measure::wave $waves xdut.h1]
set g1 [measure::wave $waves xdut.g1]
set window [expr {2 * $clock}]

proc turn_on {T current from window threshold} {
    set times [measure::crossings $T $current $threshold rise $from [expr {$from + $window}]]
    if {$times eq ""} {
        measure::fail "no turn-on within [expr {$window * 1e9}] ns of [expr {$from * 1e9}] ns"
    }
    return [lindex $times 0]
}

set rises [list $start [expr {$start + 24 * $clock}]]
set falls [list $both_from_high $reset]
set pmos_on [turn_on $T $pmos [lindex $rises 0] $window $threshold]
set pmos_drive [expr {[measure::at $T $supply $pmos_on] - [measure::at $T $h1 $pmos_on]}]
set nmos_on [turn_on $T $nmos [lindex $falls 0] $window $threshold]
set nmos_drive [expr {[measure::at $T $g1 $nmos_on] - [measure::at $T $foot $nmos_on]}]

# mn1's drive is its vgs, so g1 is taken against the foot
set nmos_gate [lmap gate $g1 source $foot {expr {$gate - $source}}]

# an outgoing gate still past its drive at turn-on is an overlap, whatever it did before
set gaps {}
foreach from $rises {
    set on [turn_on $T $pmos $from $window $threshold]
    if {[measure::at $T $nmos_gate $on] > $nmos_drive} {
        measure::fail "the nmos side is still on when the pmos side turns on at [expr {$on * 1e9}] ns"
    }
    set off [lindex [measure::crossings $T $nmos_gate $nmos_drive fall [expr {$from - $clock}] $on] end]
    if {$off eq ""} {
        measure::fail "g1 never falls before the pmos side turns on at [expr {$on * 1e9}] ns"
    }
    lappend gaps [expr {1e9 * ($on - $off)}]
}
foreach from $falls {
    set on [turn_on $T $nmos $from $window $threshold]
    set pmos_off [expr {$level - $pmos_drive}]
    if {[measure::at $T $h1 $on] < $pmos_off} {
        measure::fail "the pmos side is still on when the nmos side turns on at [expr {$on * 1e9}] ns"
    }
    set edge [measure::crossings $T $h1 $pmos_off rise [expr {$from - $clock}] $on]
    if {$edge eq ""} {
        measure::fail "h1 never rises before the nmos side turns on at [expr {$on * 1e9}] ns"
    }
    lappend gaps [expr {1e9 * ($on - [lindex $edge end])}]
}
puts "non-overlap ns, rises then falls: [lmap gap $gaps {format %.2f $gap}]"
measure::figure nonoverlap_ns [tcl::mathfunc::min {*}$gaps]
measure::figure nonoverlap_max_ns [tcl::mathfunc::max {*}$gaps]
