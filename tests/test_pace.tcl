source [file join [file dirname [info script]] harness.tcl]
source [file join $root scripts pace.tcl]

# changes of the command sources only, in time order
near_list changes_known {pace::changes [file join $cases pace_deck.sp]} {10e-9 15e-9 50e-9} 1e-15

# the source toggles every 0.2 ns for 12 ns after each change, and windows that overlap merge
proc pace_times {text} {
    regexp {pwl\(([^)]*)\)} [string map {"\n+" ""} $text] -> points
    return [lmap {time level} [lrange $points 2 end] {expr {[string trimright $time n] * 1e-9}}]
}
set times [pace_times [pace::source {10e-9 15e-9 50e-9}]]
same window_count {llength $times} [expr {60 + 25 + 60}]
near window_first {lindex $times 0} 10e-9 1e-15
near window_step {expr {[lindex $times 1] - [lindex $times 0]}} 0.2e-9 1e-15
near window_merged_end {lindex $times 84} 26.8e-9 1e-15
near window_last {lindex $times end} 61.8e-9 1e-15
same levels_alternate {
    regexp {pwl\(([^)]*)\)} [string map {"\n+" ""} [pace::source {10e-9}]] -> points
    lrange $points 0 7
} {0 0 10n 1 10.2n 0 10.4n 1}

# the committed sources are what the script makes of their decks
foreach bench {burst conflict dropout} {
    set scratch [scratch_folder pace]
    pace::write [file join $root benches $bench.sp] $scratch/$bench.spice
    same committed_$bench {expr {[slurp $scratch/$bench.spice] eq [slurp [file join $root benches ${bench}_pace.spice]]}} 1
}

# missing and garbled decks
fails deck_missing {pace::changes [file join $cases no_such_deck.sp]} "*no deck*"
set scratch [scratch_folder pace]
write_file $scratch/none.sp "title\nVa a 0 pwl(0 0 1n 1)\n.end\n"
fails no_command_source {pace::changes $scratch/none.sp} "*no pwl source on an in_ node*"
write_file $scratch/garbled.sp "title\nVa in_a 0 pwl(0 0 1q 1)\n.end\n"
fails garbled_time {pace::changes $scratch/garbled.sp} "*'1q' is not a number*"
write_file $scratch/odd.sp "title\nVa in_a 0 pwl(0 0 1n)\n.end\n"
fails odd_points {pace::changes $scratch/odd.sp} "*odd number*"

finish
