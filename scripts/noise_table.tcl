namespace eval noise_table {}

proc noise_table::fail {message} {
    return -level 2 -code error -errorcode {NOISE_TABLE} "noise_table: $message"
}

# "name = value" lines of ngspice's print all
proc noise_table::read {path} {
    if {[catch {open $path} channel]} {
        fail "cannot read $path"
    }
    set text [::read $channel]
    close $channel

    set values [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {![regexp {^(\S+)\s+=\s+(\S+)$} $line -> name value]} {
            fail "$path: cannot read '$line'"
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            fail "$path: $name is '$value'"
        }
        dict set values $name $value
    }
    foreach name {onoise_spectrum inoise_spectrum} {
        if {![dict exists $values $name]} {
            fail "$path has no $name"
        }
    }
    if {[dict get $values inoise_spectrum] <= 0 || [dict get $values onoise_spectrum] <= 0} {
        fail "$path has a spectrum that is not positive"
    }
    return $values
}

# device totals, input-referred in fA/rtHz, largest first
# a name that extends another by "." or "_" is one of its terms and is left out
proc noise_table::rows {values} {
    set gain_squared [expr {[dict get $values onoise_spectrum] / [dict get $values inoise_spectrum]}]
    set names {}
    dict for {name value} $values {
        if {[regexp {^onoise[._]} $name] && $name ne "onoise_spectrum"} {
            lappend names $name
        }
    }

    set rows {}
    foreach name $names {
        set term 0
        foreach other $names {
            set length [string length $other]
            if {$other ne $name && [string equal -length $length $other $name]
                    && [string index $name $length] in {. _}} {
                set term 1
                break
            }
        }
        if {$term} {
            continue
        }
        set value [dict get $values $name]
        set current [expr {1e15 * sqrt(abs($value) / $gain_squared)}]
        if {$value < 0} {
            set current [expr {-$current}]
        }
        lappend rows [list [label $name] $current]
    }
    return [lsort -real -decreasing -index 1 [lsort -index 0 $rows]]
}

proc noise_table::label {name} {
    regsub {^onoise[._]} $name {} name
    regsub {\.[mdx]sky130_fd_pr__.*$} $name {} name
    return $name
}

proc noise_table::format_table {values} {
    set lines [list [format "%-60s %10s" source fA/rtHz]]
    set quiet 0
    foreach row [rows $values] {
        lassign $row name current
        if {abs($current) < 0.5} {
            incr quiet
            continue
        }
        lappend lines [format "%-60s %10.1f" $name $current]
    }
    lappend lines "($quiet sources under 0.5 fA/rtHz left out)"
    foreach name {noise_fa switch_kit_fa} {
        if {[dict exists $values $name]} {
            lappend lines [format "%-60s %10.1f" $name [dict get $values $name]]
        }
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh scripts/noise_table.tcl RUN_FOLDER/noise_contributions.txt"
        exit 2
    }
    if {[catch {noise_table::format_table [noise_table::read [lindex $argv 0]]} table]} {
        puts stderr $table
        exit 1
    }
    puts $table
}
