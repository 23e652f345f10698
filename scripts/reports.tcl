namespace eval reports {}

proc reports::fail {message} {
    return -level 2 -code error -errorcode {REPORTS} "reports: $message"
}

proc reports::slurp {path} {
    if {![file exists $path]} {
        fail "no report $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# the one "name = integer" line of a simulation log
proc reports::count {text name} {
    set values [regexp -all -inline -line "^$name = (\\S+)\\s*$" $text]
    if {[llength $values] == 0} {
        fail "no line '$name = N'"
    }
    if {[llength $values] > 2} {
        fail "more than one line '$name = N'"
    }
    set value [lindex $values 1]
    if {![string is integer -strict $value] || $value < 0} {
        fail "'$name = $value' is not a count"
    }
    return $value
}

# the one "name = number" line of a simulation log
proc reports::number {text name} {
    set values [regexp -all -inline -line "^$name = (\\S+)\\s*$" $text]
    if {[llength $values] != 2} {
        fail "no single line '$name = X'"
    }
    set value [lindex $values 1]
    if {![string is double -strict $value]} {
        fail "'$name = $value' is not a number"
    }
    return $value
}

# worst setup and hold slack of an OpenSTA report, in ns
proc reports::slacks {path} {
    set text [slurp $path]
    set result [dict create]
    foreach {name key} {setup_slack_ns setup hold_slack_ns hold} {
        set values [regexp -all -inline -line "^$name (\\S+)\\s*$" $text]
        if {[llength $values] != 2} {
            fail "$path has no single line '$name'"
        }
        set value [lindex $values 1]
        if {![string is double -strict $value] || abs($value) > 1e6} {
            fail "$path gives '$value' for $name"
        }
        dict set result $key $value
    }
    if {![regexp {slack \((MET|VIOLATED)\)} $text]} {
        fail "$path has no timed path"
    }
    return $result
}

# markers of the detailed router's DRC report, which is empty when clean
proc reports::route_violations {path} {
    set text [slurp $path]
    set count [regexp -all -line {^\s*violation type:} $text]
    if {$count == 0 && [string trim $text] ne ""} {
        fail "$path is neither empty nor a list of violations"
    }
    return $count
}

# items of a KLayout DRC report
proc reports::drc_items {path} {
    set text [slurp $path]
    if {![string match "*<report-database>*</report-database>*" $text]} {
        fail "$path is not a whole KLayout report"
    }
    return [regexp -all {<item>} $text]
}

# nets and pins that check_antennas found
proc reports::antenna_violations {path} {
    set text [slurp $path]
    set total 0
    foreach kind {net pin} {
        set values [regexp -all -inline -line "Found (\\d+) $kind violations" $text]
        if {[llength $values] == 0} {
            fail "$path gives no count of $kind violations"
        }
        incr total [lindex $values end]
    }
    return $total
}

proc reports::least {a b} {
    return [expr {min($a, $b)}]
}
