set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
cd $root

# the posts must see only the run folder a test gives them
unset -nocomplain env(SIGNOFF_DIR)

set passed 0
set failed 0
set scratch_folders {}

proc report {name ok detail} {
    global passed failed
    if {$ok} {
        incr passed
    } else {
        incr failed
        puts "FAIL $name: $detail"
    }
}

proc finish {} {
    global passed failed scratch_folders
    foreach folder $scratch_folders {
        file delete -force $folder
    }
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}

# checks on a script run in the caller
proc near {name script expected tolerance} {
    if {[catch {uplevel 1 $script} value]} {
        report $name 0 "raised '$value'"
        return
    }
    set ok [expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}]
    report $name $ok "got $value, expected $expected +/- $tolerance"
}

proc same {name script expected} {
    if {[catch {uplevel 1 $script} value]} {
        report $name 0 "raised '$value'"
        return
    }
    report $name [expr {$value eq $expected}] "got '$value', expected '$expected'"
}

proc near_list {name script expected tolerance} {
    if {[catch {uplevel 1 $script} values]} {
        report $name 0 "raised '$values'"
        return
    }
    set ok [expr {[llength $values] == [llength $expected]}]
    foreach value $values target $expected {
        if {$ok && abs($value - $target) > $tolerance} {
            set ok 0
        }
    }
    report $name $ok "got {$values}, expected {$expected}"
}

proc fails {name script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        report $name 0 "returned '$message' instead of failing"
        return
    }
    report $name [string match $pattern $message] "failed with '$message', expected '$pattern'"
}

# scratch folders, and files byte for byte
proc scratch_folder {name} {
    global scratch_folders
    close [file tempfile path ${name}_test]
    file delete $path
    file mkdir $path
    lappend scratch_folders $path
    return $path
}

proc slurp {path} {
    set channel [open $path rb]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path wb]
    puts -nonewline $channel $text
    close $channel
}

proc write_raw {path names rows {format binary}} {
    set channel [open $path wb]
    puts $channel "Title: test run"
    puts $channel "Date: none"
    puts $channel "Plotname: Transient Analysis"
    puts $channel "Flags: real"
    puts $channel "No. Variables: [llength $names]"
    puts $channel "No. Points: [llength $rows]"
    puts $channel "Variables:"
    set k 0
    foreach name $names {
        set type [expr {$k == 0 ? "time" : [string match -nocase i(* $name] ? "current" : "voltage"}]
        puts $channel "\t$k\t$name\t$type"
        incr k
    }
    if {$format eq "binary"} {
        puts $channel "Binary:"
        foreach row $rows {
            puts -nonewline $channel [binary format q* $row]
        }
    } else {
        puts $channel "Values:"
        set p 0
        foreach row $rows {
            puts $channel " $p\t[lindex $row 0]"
            foreach value [lrange $row 1 end] {
                puts $channel "\t$value"
            }
            puts $channel ""
            incr p
        }
    }
    close $channel
}

proc cut_file {path bytes} {
    write_file $path [string range [slurp $path] 0 end-$bytes]
}

# the first value of point 3 of an ascii raw file
proc garble_raw {path} {
    write_file $path [regsub {(\n 3\t\S+\n\t)\S+} [slurp $path] {\1garbage}]
}

# piecewise linear waves as {time value ...}, sampled on the union of all corners
proc triangle {center width height {base 0.0}} {
    return [list [expr {$center - $width}] $base $center $height [expr {$center + $width}] $base]
}

proc sample {wave time} {
    set before_time 0.0
    set before_value [lindex $wave 1]
    foreach {t v} $wave {
        if {$t >= $time} {
            if {$t == $before_time} {
                return $v
            }
            return [expr {$before_value + ($v - $before_value) * ($time - $before_time) / ($t - $before_time)}]
        }
        set before_time $t
        set before_value $v
    }
    return $before_value
}

proc sample_waves {waves} {
    set times {}
    dict for {name wave} $waves {
        foreach {t v} $wave {
            lappend times $t
        }
    }
    set rows {}
    foreach t [lsort -real -unique $times] {
        set row [list $t]
        foreach name [dict keys $waves] {
            lappend row [sample [dict get $waves $name] $t]
        }
        lappend rows $row
    }
    return $rows
}

# device cards of a one-subckt netlist in the opposite order
proc reverse_devices {text} {
    set lines [split [string trimright $text] \n]
    return [join [list {*}[lrange $lines 0 1] {*}[lreverse [lrange $lines 2 end-1]] [lindex $lines end]] \n]\n
}

# run.sp from tests/cases and the driver stand-in as cells.spice, unless other cells are given
proc write_netlist {folder run reverse {cells ""}} {
    global cases
    file copy -force [file join $cases $run] [file join $folder run.sp]
    if {$cells eq ""} {
        set cells [slurp [file join $cases driver_cells.spice]]
        if {$reverse} {
            set cells [reverse_devices $cells]
        }
    }
    write_file [file join $folder cells.spice] $cells
}

# decks
proc seconds {token} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp -nocase {^([-+0-9.e]+)([fpnum]?)$} $token -> number unit]} {
        if {$unit eq ""} {
            return [expr {double($number)}]
        }
        return [expr {$number * [dict get $scale [string tolower $unit]]}]
    }
    error "deck time '$token' is not a number"
}

proc deck_cards {path} {
    set cards {}
    foreach line [split [slurp $path] \n] {
        if {[string index $line 0] eq "+"} {
            lset cards end "[lindex $cards end] [string range $line 1 end]"
        } else {
            lappend cards $line
        }
    }
    return $cards
}

# times at which a pwl source starts to rise or to fall
proc commands {cards source direction} {
    foreach card $cards {
        if {[regexp -nocase "^$source\\s.*pwl\\s*\\((\[^)\]*)\\)" $card -> points]} {
            set times {}
            set last_time ""
            set last_high ""
            foreach {time value} $points {
                set high [expr {$value ne "0"}]
                if {$last_high ne "" && $high != $last_high && $high == ($direction eq "rise")} {
                    lappend times [seconds $last_time]
                }
                set last_time $time
                set last_high $high
            }
            return $times
        }
    }
    error "no pwl source $source in the deck"
}

proc stop_time {cards} {
    set stop ""
    foreach card $cards {
        regexp -nocase {^\s*tran\s+\S+\s+(\S+)} $card -> stop
    }
    if {$stop eq ""} {
        error "the deck has no tran"
    }
    return [seconds $stop]
}

# Nodes that a deck saves, as ngspice names them in the raw file, where a saved device current
# @m...[id] becomes i(@m...[id]).
proc saved_nodes {cards} {
    set nodes {}
    foreach card $cards {
        if {![regexp -nocase {^\s*save\s+(.*)$} $card -> names]} {
            continue
        }
        foreach name [string tolower $names] {
            regexp {^v\((.*)\)$} $name -> name
            if {[string index $name 0] eq "@"} {
                set name i($name)
            }
            lappend nodes $name
        }
    }
    return $nodes
}

# posts of benches/, run on a folder, giving status, figures and output
proc run_post {bench folder {path ""}} {
    global root env
    set saved_path $env(PATH)
    if {$folder ne ""} {
        set env(SIGNOFF_DIR) $folder
    }
    if {$path ne ""} {
        set env(PATH) $path:$env(PATH)
    }
    set status [catch {exec [info nameofexecutable] [file join $root benches $bench.tcl] 2>@1} output]
    set env(PATH) $saved_path
    unset -nocomplain env(SIGNOFF_DIR)
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list $status $figures $output]
}

proc figure_near {name result figure expected tolerance} {
    lassign $result status figures output
    if {$status || ![dict exists $figures $figure]} {
        report $name 0 "post failed: $output"
        return
    }
    set value [dict get $figures $figure]
    set ok [expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}]
    report $name $ok "$figure = $value, expected $expected +/- $tolerance"
}

proc output_has {name result pattern} {
    lassign $result status figures output
    report $name [expr {!$status && [string match $pattern $output]}] "status $status, output '$output'"
}

proc post_fails {name result pattern} {
    lassign $result status figures output
    report $name [expr {$status && [string match $pattern $output]}] "status $status, output '$output'"
}

# missing, cut and garbled raw files, from the make_run of a test that writes ascii raw files
proc broken_raw_cases {bench scratch args} {
    file mkdir $scratch/empty
    post_fails raw_missing [run_post $bench $scratch/empty] "*no raw file*"
    cut_file [make_run $scratch/cut {*}$args]/$bench.raw 200
    post_fails raw_truncated [run_post $bench $scratch/cut] "*truncated*"
    garble_raw [make_run $scratch/garbled {*}$args]/$bench.raw
    post_fails raw_garbled [run_post $bench $scratch/garbled] "*garbage*"
}

proc fails_without {bench name folder file pattern} {
    file delete [file join $folder $file]
    post_fails $name [run_post $bench $folder] $pattern
}
