source [file join [file dirname [info script]] .. scripts measure.tcl]
source [file join [file dirname [info script]] .. scripts reports.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set work [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build logic]}]
file mkdir $work
set rtl [file join $root rtl sequencer.sv]
set benches [file join $root benches logic]

proc run {log args} {
    if {[catch {exec {*}$args > $log 2>@1}]} {
        puts [exec tail -20 $log]
        puts "logic: '[lindex $args 0]' failed, see $log"
        exit 1
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    return $text
}

run [file join $work compile_bench.log] iverilog -g2012 -s sequencer_bench -o [file join $work bench.vvp] \
    $rtl [file join $benches channel_model.sv] [file join $benches sequencer_bench.sv]
run [file join $work compile_reset.log] iverilog -g2012 -s sequencer_reset -o [file join $work reset.vvp] \
    $rtl [file join $benches sequencer_reset.sv]

# two seeds of the self-checking bench
set failures 0
set bursts 0
set separation ""
foreach seed {1 2} {
    set text [run [file join $work bench_$seed.log] vvp -n [file join $work bench.vvp] +seed=$seed]
    incr failures [reports::count $text failures]
    incr bursts [reports::count $text bursts]
    set least [reports::number $text least_separation_ns]
    set separation [expr {$separation eq "" ? $least : [reports::least $separation $least]}]
}

# power-up reset held for 2, 3 and 8 clock edges
set unknown 0
foreach hold {2 3 8} {
    set text [run [file join $work reset_$hold.log] vvp -n [file join $work reset.vvp] +hold=$hold +seed=$hold]
    incr unknown [reports::count $text unknown_outputs]
}

measure::figure failures $failures
measure::figure unknown_outputs $unknown
measure::figure bursts $bursts
measure::figure least_separation_ns $separation
