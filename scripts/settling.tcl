# time from which Y stays within band of target up to t1, for a wave in the measure namespace
proc measure::settling {T Y target band t0 t1} {
    check_lists $T $Y
    check_window $T $t0 $t1
    if {![string is double -strict $target] || ![string is double -strict $band] || $band <= 0} {
        fail "target '$target' and band '$band' must be numbers, with the band above zero"
    }
    set last [expr {abs([at $T $Y $t1] - $target)}]
    if {$last > $band} {
        fail "the signal is still [format %.4g $last] from its target at $t1, outside the band of $band"
    }

    set settled $t0
    set previous_time $t0
    set previous [expr {abs([at $T $Y $t0] - $target)}]
    set i [expr {[index_before $T $t0] + 1}]
    while {1} {
        if {$i < [llength $T] && [lindex $T $i] < $t1} {
            set time [lindex $T $i]
            set deviation [expr {abs([lindex $Y $i] - $target)}]
        } else {
            set time $t1
            set deviation $last
        }
        if {$previous > $band && $deviation <= $band} {
            set settled [expr {$previous_time + ($previous - $band) * double($time - $previous_time) / ($previous - $deviation)}]
        }
        if {$time >= $t1} {
            break
        }
        set previous_time $time
        set previous $deviation
        incr i
    }
    return $settled
}
