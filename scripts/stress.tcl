if {[info procs ::measure::at] eq ""} {
    source [file join [file dirname [info script]] measure.tcl]
}

namespace eval stress {
    # kit primitives are leaves even though the netlist never defines them
    variable primitives {sky130_fd_pr__*}
    variable globals {}

    # model files of the kit are large and hold no project cells
    variable kit_roots [list [file normalize [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]]]
}

proc stress::fail {message} {
    return -level 2 -code error -errorcode {STRESS} "stress: $message"
}

# logical lines with continuations joined and comments dropped
proc stress::read_lines {path {depth 0}} {
    if {$depth > 20} {
        fail "includes nest too deep at $path"
    }
    if {![file readable $path]} {
        fail "no netlist at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines {}
    foreach raw [split $text \n] {
        set line [string trim $raw]
        regsub {\s(;|\$(\s|$)).*$} $line {} line
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                fail "$path begins with a continuation line"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
    }

    set result {}
    set control 0
    foreach line $lines {
        if {[regexp -nocase {^\.control\M} $line]} {
            set control 1
        }
        if {$control} {
            if {[regexp -nocase {^\.endc\M} $line]} {
                set control 0
            }
            continue
        }
        if {[regexp -nocase {^\.inc(lude)?\s+(\S+)} $line -> -> name]} {
            set name [string trim $name {"'}]
            if {[string match {$ROOT*} $name]} {
                set root [expr {[info exists ::env(ROOT)] ? $::env(ROOT) : [pwd]}]
                set name $root[string range $name 5 end]
            }
            if {[file pathtype $name] ne "absolute"} {
                set name [file join [file dirname $path] $name]
            }
            variable kit_roots
            set name [file normalize $name]
            set kit 0
            foreach kit_root $kit_roots {
                if {[string first $kit_root/ $name] == 0} {
                    set kit 1
                }
            }
            if {$kit} {
                continue
            }
            lappend result {*}[read_lines $name [expr {$depth + 1}]]
            continue
        }
        lappend result $line
    }
    return $result
}

# words of a card, with parameters dropped
proc stress::words {line} {
    regsub -all {\{[^\}]*\}|'[^']*'|"[^"]*"} $line {{}} line
    regsub -all {\s*=\s*} $line {=} line
    set words {}
    foreach word [regexp -all -inline {\S+} [string tolower $line]] {
        if {[string first = $word] >= 0 || $word eq "params:"} {
            continue
        }
        lappend words $word
    }
    return $words
}

proc stress::parse {paths} {
    variable globals {}
    set subckts [dict create]
    set top {}
    set current ""
    foreach path $paths {
        foreach line [read_lines $path] {
            set words [words $line]
            set keyword [lindex $words 0]
            switch -glob -- $keyword {
                .subckt {
                    if {$current ne ""} {
                        fail "subckt [lindex $words 1] opens inside $current"
                    }
                    set current [lindex $words 1]
                    dict set subckts $current ports [lrange $words 2 end]
                    dict set subckts $current cards {}
                }
                .ends {
                    set current ""
                }
                .global {
                    lappend globals {*}[lrange $words 1 end]
                }
                .* {
                }
                default {
                    if {$current eq ""} {
                        lappend top $words
                    } else {
                        dict with subckts $current {
                            lappend cards $words
                        }
                    }
                }
            }
        }
    }
    if {$current ne ""} {
        fail "subckt $current has no .ends"
    }
    return [list $subckts $top]
}

proc stress::map_node {node prefix ports} {
    if {[dict exists $ports $node]} {
        return [dict get $ports $node]
    }
    if {$node in {0 gnd}} {
        return 0
    }
    variable globals
    if {$prefix eq "" || $node in $globals} {
        return $node
    }
    return $prefix.$node
}

proc stress::walk {subckts name prefix ports pattern} {
    set found {}
    foreach card [dict get $subckts $name cards] {
        set instance [lindex $card 0]
        set path $prefix.$instance
        switch -- [string index $instance 0] {
            x {
                set model [lindex $card end]
                set nodes [lrange $card 1 end-1]
            }
            m {
                set model [lindex $card 5]
                set nodes [lrange $card 1 4]
            }
            default {
                continue
            }
        }
        set mapped [lmap node $nodes {map_node $node $prefix $ports}]
        if {[string match $pattern $model]} {
            if {[llength $mapped] < 3} {
                fail "device $path has [llength $mapped] nodes"
            }
            lappend found [list $path {*}[lrange $mapped 0 2]]
            continue
        }
        if {[dict exists $subckts $model]} {
            set bindings [bind $subckts $model $path $mapped]
            lappend found {*}[walk $subckts $model $path $bindings $pattern]
            continue
        }
        variable primitives
        set primitive 0
        foreach glob $primitives {
            if {[string match $glob $model]} {
                set primitive 1
            }
        }
        if {!$primitive && [string index $instance 0] eq "x"} {
            fail "$path calls subckt $model, which the netlist does not define"
        }
    }
    return $found
}

# port to node map of one subckt call
proc stress::bind {subckts model path mapped} {
    set inner [dict get $subckts $model ports]
    if {[llength $inner] != [llength $mapped]} {
        fail "$path has [llength $mapped] nodes but subckt $model has [llength $inner] ports"
    }
    set bindings [dict create]
    foreach port $inner node $mapped {
        dict set bindings $port $node
    }
    return $bindings
}

# netlist is one file or a list of files read in order
proc stress::devices {netlist top pattern} {
    lassign [parse $netlist] subckts cards
    set top [string tolower $top]
    set pattern [string tolower $pattern]

    # find the top instance, which may be a dotted path
    set names [split $top .]
    set scope ""
    set prefix ""
    set ports [dict create]
    foreach name $names {
        set match ""
        set list [expr {$scope eq "" ? $cards : [dict get $subckts $scope cards]}]
        foreach card $list {
            if {[lindex $card 0] eq $name} {
                set match $card
            }
        }
        if {$match eq ""} {
            fail "no instance $name in [expr {$scope eq "" ? "the top level" : "subckt $scope"}]"
        }
        set model [lindex $match end]
        if {![dict exists $subckts $model]} {
            fail "instance $name calls subckt $model, which the netlist does not define"
        }
        set mapped [lmap node [lrange $match 1 end-1] {map_node $node $prefix $ports}]
        set ports [bind $subckts $model $name $mapped]
        set prefix [expr {$prefix eq "" ? $name : "$prefix.$name"}]
        set scope $model
    }

    set found [walk $subckts $scope $prefix $ports $pattern]
    if {[llength $found] == 0} {
        fail "no device matching $pattern below $top"
    }
    return $found
}

proc stress::voltage {waves node} {
    if {$node eq "0"} {
        return {}
    }
    if {![dict exists $waves $node]} {
        fail "node $node is not in the raw file"
    }
    return [dict get $waves $node]
}

proc stress::worst {waves devices t0 t1} {
    set time [dict get $waves time]
    if {![string is double -strict $t0] || ![string is double -strict $t1] || $t1 <= $t0} {
        fail "window $t0 to $t1 is empty"
    }
    if {$t0 < [lindex $time 0] || $t1 > [lindex $time end]} {
        fail "window $t0 to $t1 lies outside the data"
    }
    if {[llength $devices] == 0} {
        fail "no devices to check"
    }
    set zero [lrepeat [llength $time] 0.0]

    # sample indices inside the window
    set first [measure::index_before $time $t0]
    set last [measure::index_before $time $t1]
    if {[lindex $time $first] < $t0} {
        incr first
    }

    set best {-1 "" "" ""}
    foreach device $devices {
        lassign $device path drain gate source
        set vd [voltage $waves $drain]
        set vg [voltage $waves $gate]
        set vs [voltage $waves $source]
        foreach {quantity upper} [list vds $vd vgs $vg] {
            if {$upper eq {}} { set upper $zero }
            set lower [expr {$vs eq {} ? $zero : $vs}]

            # window ends, then every sample inside
            set candidates [list \
                $t0 [expr {[measure::at $time $upper $t0] - [measure::at $time $lower $t0]}] \
                $t1 [expr {[measure::at $time $upper $t1] - [measure::at $time $lower $t1]}]]
            for {set i $first} {$i <= $last} {incr i} {
                lappend candidates [lindex $time $i] [expr {[lindex $upper $i] - [lindex $lower $i]}]
            }
            foreach {when value} $candidates {
                if {abs($value) > [lindex $best 0]} {
                    set best [list [expr {abs($value)}] $path $quantity $when]
                }
            }
        }
    }
    return $best
}
