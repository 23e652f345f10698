source [file join [file dirname [info script]] harness.tcl]
source [file join $root scripts measure.tcl]

set scratch [scratch_folder measure]

# trapezoid: 0 to 10 V in 20 ns from 100 ns, flat, 10 to 0 V in 40 ns from 300 ns
set T {}
set Y {}
set R {}
for {set i 0} {$i <= 500} {incr i} {
    set t [expr {$i * 1e-9}]
    if {$t < 100e-9} {
        set y 0.0
    } elseif {$t < 120e-9} {
        set y [expr {($t - 100e-9) / 20e-9 * 10.0}]
    } elseif {$t < 300e-9} {
        set y 10.0
    } elseif {$t < 340e-9} {
        set y [expr {10.0 - ($t - 300e-9) / 40e-9 * 10.0}]
    } else {
        set y 0.0
    }
    lappend T $t
    lappend Y $y
    lappend R [expr {-$y / 2.0}]
}

# raw files, binary and ascii
write_raw $scratch/pulse.raw {time V(OUT) v(xdut.xdrv.mid1) i(vdd)} \
    [lmap t $T y $Y r $R {list $t $y $r 1e-3}]
write_raw $scratch/pulse_ascii.raw {time V(OUT) v(xdut.xdrv.mid1)} \
    [lmap t $T y $Y r $R {list $t $y $r}] ascii
set waves [measure::read_raw $scratch/pulse.raw]
set ascii [measure::read_raw $scratch/pulse_ascii.raw]
same read_names {dict keys $waves} {time out xdut.xdrv.mid1 i(vdd)}
same read_names_ascii {dict keys $ascii} {time out xdut.xdrv.mid1}
same read_points {llength [dict get $waves out]} 501
near read_binary_value {lindex [dict get $waves out] 110} 5.0 1e-12
near read_binary_negative {lindex [dict get $waves xdut.xdrv.mid1] 110} -2.5 1e-12
near read_ascii_value {lindex [dict get $ascii out] 330} 2.5 1e-12
near read_time {lindex [dict get $waves time] 500} 500e-9 1e-20

# interpolation
near at_rising {measure::at $T $Y 105.5e-9} 2.75 1e-9
near at_falling {measure::at $T $Y 310e-9} 7.5 1e-9
near at_sample {measure::at $T $Y 200e-9} 10.0 1e-12
fails at_outside {measure::at $T $Y 600e-9} "*outside*"

# crossings, each edge and both
near_list crossings_rise {measure::crossings $T $Y 5 rise} {110e-9} 1e-15
near_list crossings_fall {measure::crossings $T $Y 5 fall} {320e-9} 1e-15
near_list crossings_either {measure::crossings $T $Y 2.5 either} {105e-9 330e-9} 1e-15
near_list crossings_negative {measure::crossings $T $R -4 fall} {116e-9} 1e-15
near_list crossings_window {measure::crossings $T $Y 5 either 200e-9 400e-9} {320e-9} 1e-15
same crossings_none {measure::crossings $T $Y 11 either} {}
fails crossings_direction {measure::crossings $T $Y 5 up} "*direction*"

# extremes with interpolated window ends
near maximum_whole {measure::maximum $T $Y 0 500e-9} 10.0 1e-12
near maximum_end {measure::maximum $T $Y 50e-9 104.5e-9} 2.25 1e-9
near minimum_end {measure::minimum $T $Y 200e-9 315.5e-9} 6.125 1e-9
near minimum_negative {measure::minimum $T $R 0 500e-9} -5.0 1e-12
near maximum_negative {measure::maximum $T $R 90e-9 400e-9} 0.0 1e-12
fails window_empty {measure::maximum $T $Y 300e-9 200e-9} "*empty*"

# 10-90% edges: the rise takes 16 ns and the fall 32 ns
near edge_rise {measure::edge $T $Y 1 9 rise 0} 16e-9 1e-15
near edge_fall {measure::edge $T $Y 1 9 fall 0} 32e-9 1e-15
near edge_fall_negative {measure::edge $T $R -4.5 -0.5 fall 0} 16e-9 1e-15
fails edge_partial {measure::edge $T $Y 1 9 rise 105e-9} "*no full rise*"
fails edge_levels {measure::edge $T $Y 9 1 rise 0} "*levels*"

# an edge that turns back restarts
set bounce_t {0 1 2 3 4 5 6}
set bounce_y {0 5 0 0 10 10 10}
near edge_restart {measure::edge $bounce_t $bounce_y 1 9 rise 0} 0.8 1e-12
near at_integers {measure::at $bounce_t $bounce_y 3.5} 5.0 1e-12

# averages and single-bin amplitude
near average_flat {measure::average $T $Y 150e-9 250e-9} 10.0 1e-12
near average_ramp {measure::average $T $Y 100e-9 120e-9} 5.0 1e-9
near average_ends {measure::average $T $Y 110e-9 130e-9} 8.75 1e-9
near average_negative {measure::average $T $R 150e-9 250e-9} -5.0 1e-12
set sine_t {}
set sine_y {}
for {set i 0} {$i <= 4000} {incr i} {
    set t [expr {$i * 1e-9}]
    lappend sine_t $t
    lappend sine_y [expr {0.5 + 0.25 * sin(2 * acos(-1) * 2.6e6 * $t + 0.7) + 0.1 * sin(2 * acos(-1) * 5.2e6 * $t)}]
}
set cycles [expr {8 / 2.6e6}]
near amplitude_known {measure::amplitude $sine_t $sine_y 2.6e6 0.5e-6 [expr {0.5e-6 + $cycles}]} 0.25 1e-4
near amplitude_harmonic {measure::amplitude $sine_t $sine_y 5.2e6 0.5e-6 [expr {0.5e-6 + $cycles}]} 0.1 1e-4
near amplitude_other {measure::amplitude $sine_t $sine_y 7.8e6 0.5e-6 [expr {0.5e-6 + $cycles}]} 0.0 1e-4
fails amplitude_frequency {measure::amplitude $sine_t $sine_y 0 0 1e-6} "*positive*"

# a real ngspice raw: RC step, tau of 1 us
write_file $scratch/rc.sp "rc step
V1 in 0 pulse(0 1 1u 1n 1n 10u 20u)
R1 in out 1k
C1 out 0 1n
.control
set num_threads=1
tran 5n 4u
write $scratch/rc.raw v(out) v(in)
.endc
.end
"
if {[catch {exec ngspice -b $scratch/rc.sp 2>@1} log]} {
    report ngspice_run 0 $log
} else {
    set rc [measure::read_raw $scratch/rc.raw]
    set start [lindex [measure::crossings [dict get $rc time] [dict get $rc in] 0.5 rise] 0]
    set cross [lindex [measure::crossings [dict get $rc time] [dict get $rc out] [expr {1 - exp(-1)}] rise] 0]
    near ngspice_tau {expr {$cross - $start}} 1e-6 10e-9
    near ngspice_settled {measure::at [dict get $rc time] [dict get $rc out] 4e-6} [expr {1 - exp(-2.9995)}] 2e-3
}

# missing and garbled raw files
set binary [slurp $scratch/pulse.raw]
set text [slurp $scratch/pulse_ascii.raw]
fails raw_missing {measure::read_raw $scratch/absent.raw} "*no raw file*"
write_file $scratch/cut.raw [string range $binary 0 end-100]
fails raw_truncated {measure::read_raw $scratch/cut.raw} "*truncated*"
write_file $scratch/header.raw [string range $binary 0 60]
fails raw_header {measure::read_raw $scratch/header.raw} "*header*"
write_file $scratch/cut_ascii.raw [string range $text 0 end-200]
fails raw_ascii_truncated {measure::read_raw $scratch/cut_ascii.raw} "*truncated*"
write_file $scratch/garbled.raw [regsub {(\n 1\t)\S+} $text {\1garbage}]
fails raw_ascii_garbled {measure::read_raw $scratch/garbled.raw} "*garbage*"
write_file $scratch/complex.raw [string map {"Flags: real" "Flags: complex"} $binary]
fails raw_complex {measure::read_raw $scratch/complex.raw} "*complex*"
write_file $scratch/operating.raw [string map {"\ttime\ttime" "\tv(in)\tvoltage"} $binary]
fails raw_not_transient {measure::read_raw $scratch/operating.raw} "*not a transient*"
fails node_absent {measure::wave $waves vout} "*not in the raw file*"
same node_ground {measure::wave $waves 0} {}

# figures, through tclsh for the exit status
proc figure_run {value} {
    global root
    return [exec tclsh << "source [list [file join $root scripts measure.tcl]]; measure::figure echo_dbohm [list $value]"]
}
same figure_print {figure_run 99.5} "echo_dbohm = 99.5"
same figure_integer {figure_run 4} "echo_dbohm = 4"
same figure_small {figure_run -1.5e-9} "echo_dbohm = -1.5e-09"
fails figure_nan {figure_run NaN} "*not finite*"
fails figure_infinite {figure_run -Inf} "*not finite*"
fails figure_text {figure_run abc} "*not a number*"
fails figure_empty {figure_run ""} "*not a number*"

finish
