namespace eval measure {}

proc measure::fail {message} {
    return -level 2 -code error -errorcode {MEASURE} "measure: $message"
}

proc measure::node_name {name} {
    set name [string tolower $name]
    if {[regexp {^v\((.*)\)$} $name -> inner]} {
        set name $inner
    }
    return $name
}

# header lines up to the data marker
proc measure::read_header {channel path} {
    set header [dict create]
    set names {}
    while {1} {
        if {[gets $channel line] < 0} {
            fail "$path ends inside its header"
        }
        set line [string trimright $line "\r"]
        if {$line in {Binary: Values:}} {
            dict set header format [expr {$line eq "Binary:" ? "binary" : "ascii"}]
            break
        }
        if {[regexp {^([A-Za-z. ]+):\s*(.*)$} $line -> key value]} {
            switch -- $key {
                "No. Variables" { dict set header variables $value }
                "No. Points" { dict set header points $value }
                "Flags" { dict set header flags [string tolower $value] }
            }
            continue
        }
        if {[regexp {^\s+(\d+)\s+(\S+)\s+\S+} $line -> index name]} {
            lappend names [node_name $name]
        }
    }
    foreach key {variables points flags format} {
        if {![dict exists $header $key]} {
            fail "$path has no '$key' in its header"
        }
    }
    set count [dict get $header variables]
    if {![string is integer -strict $count] || $count < 2 || [llength $names] != $count} {
        fail "$path lists [llength $names] variables against a count of $count"
    }
    if {[lindex $names 0] ne "time"} {
        fail "$path is not a transient: its first variable is '[lindex $names 0]'"
    }
    if {"complex" in [dict get $header flags]} {
        fail "$path holds complex data, not a transient"
    }
    dict set header names $names
    return $header
}

proc measure::read_raw {path} {
    if {![file readable $path]} {
        fail "no raw file at $path"
    }
    set channel [open $path rb]
    try {
        set header [read_header $channel $path]
        set data [read $channel]
    } finally {
        close $channel
    }
    set names [dict get $header names]
    set count [llength $names]
    set points [dict get $header points]
    if {![string is integer -strict $points] || $points < 2} {
        fail "$path has $points points"
    }

    if {[dict get $header format] eq "binary"} {
        set expected [expr {8 * $count * $points}]
        if {[string length $data] < $expected} {
            fail "$path is truncated: [string length $data] bytes of data against $expected"
        }
        binary scan $data "q[expr {$count * $points}]" values
    } else {
        set values {}
        set tokens [regexp -all -inline {\S+} $data]
        if {[llength $tokens] < ($count + 1) * $points} {
            fail "$path is truncated: [llength $tokens] values against [expr {($count + 1) * $points}]"
        }
        for {set p 0} {$p < $points} {incr p} {
            set base [expr {$p * ($count + 1)}]
            if {[lindex $tokens $base] != $p} {
                fail "$path is garbled at point $p"
            }
            foreach token [lrange $tokens [expr {$base + 1}] [expr {$base + $count}]] {
                if {![string is double -strict $token]} {
                    fail "$path holds '$token' at point $p"
                }
                lappend values [expr {double($token)}]
            }
        }
    }

    # split the interleaved values in one pass, since a pass per vector grows with their square
    set columns [lrepeat $count {}]
    set k 0
    foreach value $values {
        lset columns $k end+1 $value
        if {[incr k] == $count} {
            set k 0
        }
    }
    set waves [dict create]
    foreach name $names column $columns {
        dict set waves $name $column
    }
    set time [dict get $waves time]
    for {set i 1} {$i < $points} {incr i} {
        if {[lindex $time $i] < [lindex $time [expr {$i - 1}]]} {
            fail "$path has time going backwards at point $i"
        }
    }
    return $waves
}

proc measure::wave {waves node} {
    set node [node_name $node]
    if {$node in {0 gnd}} {
        return {}
    }
    if {![dict exists $waves $node]} {
        fail "node '$node' is not in the raw file"
    }
    return [dict get $waves $node]
}

proc measure::check_lists {T Y} {
    if {[llength $T] < 2 || [llength $T] != [llength $Y]} {
        fail "time has [llength $T] points and the signal [llength $Y]"
    }
}

proc measure::check_window {T t0 t1} {
    set first [lindex $T 0]
    set last [lindex $T end]
    set slack [expr {1e-9 * ($last - $first)}]
    if {![string is double -strict $t0] || ![string is double -strict $t1] || $t1 <= $t0} {
        fail "window $t0 to $t1 is empty"
    }
    if {$t0 < $first - $slack || $t1 > $last + $slack} {
        fail "window $t0 to $t1 lies outside the data ($first to $last)"
    }
}

# last index with T(i) <= time
proc measure::index_before {T time} {
    set low 0
    set high [expr {[llength $T] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $T $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc measure::at {T Y time} {
    check_lists $T $Y
    set first [lindex $T 0]
    set last [lindex $T end]
    set slack [expr {1e-9 * ($last - $first)}]
    if {![string is double -strict $time] || $time < $first - $slack || $time > $last + $slack} {
        fail "time $time lies outside the data ($first to $last)"
    }
    set i [index_before $T $time]
    set j [expr {$i + 1}]
    set ti [lindex $T $i]
    set tj [lindex $T $j]
    set yi [lindex $Y $i]
    set yj [lindex $Y $j]
    if {$tj == $ti} {
        return $yj
    }
    set fraction [expr {($time - $ti) / double($tj - $ti)}]
    set fraction [expr {min(1.0, max(0.0, $fraction))}]
    return [expr {$yi + $fraction * ($yj - $yi)}]
}

proc measure::crossings {T Y level direction {t0 ""} {t1 ""}} {
    check_lists $T $Y
    if {$direction ni {rise fall either}} {
        fail "direction '$direction' is not rise, fall or either"
    }
    if {![string is double -strict $level]} {
        fail "level '$level' is not a number"
    }
    if {$t0 eq ""} { set t0 [lindex $T 0] }
    if {$t1 eq ""} { set t1 [lindex $T end] }
    check_window $T $t0 $t1

    set times {}
    set start [expr {max(0, [index_before $T $t0] - 1)}]
    set yi [lindex $Y $start]
    set ti [lindex $T $start]
    for {set j [expr {$start + 1}]} {$j < [llength $T]} {incr j} {
        set tj [lindex $T $j]
        set yj [lindex $Y $j]
        if {$ti > $t1} {
            break
        }
        set rising [expr {$yi < $level && $yj >= $level}]
        set falling [expr {$yi > $level && $yj <= $level}]
        if {($rising && $direction ne "fall") || ($falling && $direction ne "rise")} {
            set time [expr {$ti + ($level - $yi) * double($tj - $ti) / ($yj - $yi)}]
            if {$time >= $t0 && $time <= $t1} {
                lappend times $time
            }
        }
        set ti $tj
        set yi $yj
    }
    return $times
}

proc measure::extreme {T Y t0 t1 pick} {
    check_lists $T $Y
    check_window $T $t0 $t1
    set best [at $T $Y $t0]
    set best [expr {$pick eq "min" ? min($best, [at $T $Y $t1]) : max($best, [at $T $Y $t1])}]
    set i [expr {[index_before $T $t0] + 1}]
    while {$i < [llength $T] && [lindex $T $i] < $t1} {
        set y [lindex $Y $i]
        if {$pick eq "min" ? $y < $best : $y > $best} {
            set best $y
        }
        incr i
    }
    return $best
}

proc measure::minimum {T Y t0 t1} {
    return [extreme $T $Y $t0 $t1 min]
}

proc measure::maximum {T Y t0 t1} {
    return [extreme $T $Y $t0 $t1 max]
}

# A transition that is already under way at t0 is skipped, and one that turns back before its far
# level restarts at the next crossing of its near level.
proc measure::edge {T Y low high direction t0} {
    if {![string is double -strict $low] || ![string is double -strict $high] || $low >= $high} {
        fail "edge levels $low and $high must rise from low to high"
    }
    switch -- $direction {
        rise { set near $low; set far $high }
        fall { set near $high; set far $low }
        default { fail "direction '$direction' is not rise or fall" }
    }
    set starts [crossings $T $Y $near $direction $t0]
    set ends [crossings $T $Y $far $direction $t0]
    foreach end $ends {
        set begin ""
        foreach start $starts {
            if {$start > $end} {
                break
            }
            set begin $start
        }
        if {$begin ne ""} {
            return [expr {$end - $begin}]
        }
    }
    fail "no full $direction from $near to $far after $t0"
}

proc measure::figure {name value} {
    if {![string is double -strict $value]} {
        fail "figure $name is not a number: '$value'"
    }
    if {[string match -nocase *nan* $value] || [string match -nocase *inf* $value] || $value != $value} {
        fail "figure $name is not finite: $value"
    }
    puts "$name = [format %.6g $value]"
}

# trapezoid integral of Y over the window, with interpolated ends
proc measure::integral {T Y t0 t1 {weight {}}} {
    check_lists $T $Y
    check_window $T $t0 $t1
    set times [list $t0]
    set values [list [at $T $Y $t0]]
    set i [expr {[index_before $T $t0] + 1}]
    while {$i < [llength $T] && [lindex $T $i] < $t1} {
        lappend times [lindex $T $i]
        lappend values [lindex $Y $i]
        incr i
    }
    lappend times $t1
    lappend values [at $T $Y $t1]
    if {$weight ne ""} {
        set values [lmap t $times y $values {expr {$y * [{*}$weight $t]}}]
    }
    set sum 0.0
    foreach ta [lrange $times 0 end-1] tb [lrange $times 1 end] \
        ya [lrange $values 0 end-1] yb [lrange $values 1 end] {
        set sum [expr {$sum + 0.5 * ($ya + $yb) * ($tb - $ta)}]
    }
    return $sum
}

proc measure::average {T Y t0 t1} {
    return [expr {[integral $T $Y $t0 $t1] / ($t1 - $t0)}]
}

# single-bin DFT, so the window should hold whole cycles of frequency
proc measure::amplitude {T Y frequency t0 t1} {
    if {![string is double -strict $frequency] || $frequency <= 0} {
        fail "frequency '$frequency' must be positive"
    }
    set mean [average $T $Y $t0 $t1]
    set omega [expr {2 * acos(-1) * $frequency}]
    set level [lmap y $Y {expr {$y - $mean}}]
    set real [integral $T $level $t0 $t1 [list apply {{omega t} {expr {cos($omega * $t)}}} $omega]]
    set imaginary [integral $T $level $t0 $t1 [list apply {{omega t} {expr {sin($omega * $t)}}} $omega]]
    return [expr {2 * hypot($real, $imaginary) / ($t1 - $t0)}]
}
