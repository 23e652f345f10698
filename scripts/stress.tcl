if {[info procs ::measure::at] eq ""} {
    source [file join [file dirname [info script]] measure.tcl]
}

namespace eval stress {
    # kit primitives are leaves even though the netlist never defines them
    variable primitives {sky130_fd_pr__*}
    variable globals {}

    # model files of the kit are large and hold no project cells
    variable kit_roots [list [file normalize [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]]]

    # kit ratings in volts
    # capacitors as {model rating least_terminals most_terminals}, with the plates first
    variable capacitor_kinds {
        {sky130_fd_pr__cap_mim_m3_1 5.0 2 2}
        {sky130_fd_pr__cap_mim_m3_2 5.0 2 2}
        {sky130_fd_pr__cap_vpp_* 5.5 3 4}
        {sky130_fd_pr__cap_var_lvt 2.0 3 3}
        {sky130_fd_pr__cap_var_hvt 2.0 3 3}
    }
    variable drift_patterns {sky130_fd_pr__nfet_g5v0d16v0 sky130_fd_pr__pfet_g5v0d16v0}
    variable drift_gate 5.5
    variable drift_off 16.0
    variable drift_on {n 11.0 p 10.0}
    variable core_pattern {sky130_fd_pr__*_01v8*}
    variable core_rating 1.95

    # a drift device counts as conducting from 0.5 V of gate drive in its on direction, which
    # applies the lower vds limit early and so errs on the safe side
    variable drift_conducting 0.5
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

proc stress::walk {subckts name prefix ports patterns} {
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
        set matched 0
        foreach pattern $patterns {
            if {[string match $pattern $model]} {
                set matched 1
            }
        }
        if {$matched} {
            lappend found [list $path $model {*}$mapped]
            continue
        }
        if {[dict exists $subckts $model]} {
            set bindings [bind $subckts $model $path $mapped]
            lappend found {*}[walk $subckts $model $path $bindings $patterns]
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

# kit elements below top as {path model node ...}, netlist one file or a list read in order
proc stress::elements {netlist top patterns} {
    lassign [parse $netlist] subckts cards
    set top [string tolower $top]
    set patterns [string tolower $patterns]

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

    return [walk $subckts $scope $prefix $ports $patterns]
}

# mos devices as {path drain gate source}
proc stress::devices {netlist top pattern} {
    set found {}
    foreach element [elements $netlist $top [list $pattern]] {
        set nodes [lrange $element 2 end]
        if {[llength $nodes] < 3} {
            fail "device [lindex $element 0] has [llength $nodes] nodes"
        }
        lappend found [list [lindex $element 0] {*}[lrange $nodes 0 2]]
    }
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

# kit capacitors as {path plate plate rating}
proc stress::capacitors {netlist top} {
    variable capacitor_kinds
    set found {}
    foreach element [elements $netlist $top [lmap kind $capacitor_kinds {lindex $kind 0}]] {
        set nodes [lassign $element path model]
        foreach kind $capacitor_kinds {
            lassign $kind pattern rating least most
            if {[string match $pattern $model]} {
                break
            }
        }
        if {[llength $nodes] < $least || [llength $nodes] > $most} {
            fail "capacitor $path ($model) takes $least to $most terminals, and its card gives [llength $nodes]"
        }
        lappend found [list $path {*}[lrange $nodes 0 1] $rating]
    }
    if {[llength $found] == 0} {
        fail "no kit capacitor below $top"
    }
    return $found
}

# g5v0d16v0 devices as {path drain gate source polarity}
proc stress::drift_devices {netlist top} {
    variable drift_patterns
    set found {}
    foreach element [elements $netlist $top $drift_patterns] {
        set nodes [lassign $element path model]
        if {[llength $nodes] < 3} {
            fail "device $path has [llength $nodes] nodes"
        }
        set polarity [expr {[string match *nfet* $model] ? "n" : "p"}]
        lappend found [list $path {*}[lrange $nodes 0 2] $polarity]
    }
    if {[llength $found] == 0} {
        fail "no g5v0d16v0 device below $top"
    }
    return $found
}

# 1.8 V devices as {path drain gate source}
proc stress::core_devices {netlist top} {
    variable core_pattern
    return [devices $netlist $top $core_pattern]
}

# sample times of a window: its ends, interpolated, and every point inside
proc stress::window {waves t0 t1} {
    if {![dict exists $waves time]} {
        fail "the waves have no time"
    }
    set time [dict get $waves time]
    if {![string is double -strict $t0] || ![string is double -strict $t1] || $t1 <= $t0} {
        fail "window $t0 to $t1 is empty"
    }
    if {$t0 < [lindex $time 0] || $t1 > [lindex $time end]} {
        fail "window $t0 to $t1 lies outside the data"
    }
    set first [measure::index_before $time $t0]
    set last [measure::index_before $time $t1]
    if {[lindex $time $first] < $t0} {
        incr first
    }
    if {[lindex $time $last] >= $t1} {
        incr last -1
    }
    return [list $t0 $t1 $first $last]
}

proc stress::trace {waves window node} {
    lassign $window t0 t1 first last
    if {$node eq "0"} {
        return [lrepeat [expr {$last - $first + 3}] 0.0]
    }
    set values [voltage $waves $node]
    set time [dict get $waves time]
    return [list [measure::at $time $values $t0] {*}[lrange $values $first $last] [measure::at $time $values $t1]]
}

proc stress::times {waves window} {
    lassign $window t0 t1 first last
    return [list $t0 {*}[lrange [dict get $waves time] $first $last] $t1]
}

# largest value and its index, the first one on a tie
# a plain loop runs three times faster than max with the list expanded
proc stress::largest {values} {
    set top [lindex $values 0]
    set index 0
    set i 0
    foreach value $values {
        if {$value > $top} {
            set top $value
            set index $i
        }
        incr i
    }
    return [list $top $index]
}

proc stress::extremes {values} {
    set low [lindex $values 0]
    set high $low
    foreach value $values {
        if {$value < $low} {
            set low $value
        } elseif {$value > $high} {
            set high $value
        }
    }
    return [list $low $high]
}

# results are {fraction path volts time quantity}, the volts being those that set the fraction
proc stress::capacitor_worst {waves capacitors t0 t1} {
    set window [window $waves $t0 $t1]
    if {[llength $capacitors] == 0} {
        fail "no capacitors to check"
    }
    set times [times $waves $window]
    set best {-1 "" "" "" ""}
    foreach capacitor $capacitors {
        lassign $capacitor path plus minus rating
        set across [lmap a [trace $waves $window $plus] b [trace $waves $window $minus] {expr {abs($a - $b)}}]
        lassign [largest $across] volts index
        set fraction [expr {$volts / $rating}]
        if {$fraction > [lindex $best 0]} {
            set best [list $fraction $path $volts [lindex $times $index] across]
        }
    }
    return $best
}

proc stress::drift_worst {waves devices t0 t1} {
    variable drift_gate
    variable drift_off
    variable drift_on
    variable drift_conducting
    set window [window $waves $t0 $t1]
    if {[llength $devices] == 0} {
        fail "no devices to check"
    }
    set times [times $waves $window]
    set best {-1 "" "" "" ""}
    foreach device $devices {
        lassign $device path drain gate source polarity
        if {$polarity ni {n p}} {
            fail "device $path has polarity '$polarity', not n or p"
        }
        set on [dict get $drift_on $polarity]

        # gate drive in the on direction
        set sign [expr {$polarity eq "n" ? 1.0 : -1.0}]
        set vs [trace $waves $window $source]
        set vgs [lmap g [trace $waves $window $gate] s $vs {expr {$g - $s}}]
        set vds [lmap d [trace $waves $window $drain] s $vs {expr {$d - $s}}]
        set fractions [lmap g $vgs d $vds {
            expr {max(abs($g) / $drift_gate,
                abs($d) / ($sign * $g > $drift_conducting ? $on : $drift_off))}
        }]
        lassign [largest $fractions] fraction index
        if {$fraction > [lindex $best 0]} {
            set g [lindex $vgs $index]
            set d [lindex $vds $index]
            if {abs($g) / $drift_gate >= $fraction} {
                set result [list [expr {abs($g)}] vgs]
            } elseif {$sign * $g > $drift_conducting} {
                set result [list [expr {abs($d)}] vds_on]
            } else {
                set result [list [expr {abs($d)}] vds_off]
            }
            lassign $result volts quantity
            set best [list $fraction $path $volts [lindex $times $index] $quantity]
        }
    }
    return $best
}

# each device is bounded first from the extremes of its nodes, and only those whose bound reaches
# the worst so far are sampled in full, because the channel has about a hundred of them
proc stress::core_worst {waves devices t0 t1} {
    variable core_rating
    set window [window $waves $t0 $t1]
    if {[llength $devices] == 0} {
        fail "no devices to check"
    }
    set times [times $waves $window]

    # bounds, in the devices' own order
    set traces [dict create]
    set queue {}
    set order 0
    foreach device $devices {
        lassign $device path drain gate source
        foreach node [list $drain $gate $source] {
            if {![dict exists $traces $node]} {
                set trace [trace $waves $window $node]
                dict set traces $node [list $trace {*}[extremes $trace]]
            }
        }
        lassign [dict get $traces $source] vs source_low source_high
        set bound 0.0
        foreach node [list $drain $gate] {
            lassign [dict get $traces $node] values low high
            set bound [expr {max($bound, $high - $source_low, $source_high - $low)}]
        }
        lappend queue [list $bound $order $device]
        incr order
    }

    # the first device and quantity in order wins a tie
    set best {-1 "" "" "" ""}
    set best_order ""
    foreach entry [lsort -real -decreasing -index 0 $queue] {
        lassign $entry bound order device
        if {$bound / $core_rating < [lindex $best 0]} {
            break
        }
        lassign $device path drain gate source
        set vs [lindex [dict get $traces $source] 0]
        foreach quantity {vds vgs} node [list $drain $gate] rank {0 1} {
            set volts [lmap a [lindex [dict get $traces $node] 0] s $vs {expr {abs($a - $s)}}]
            lassign [largest $volts] peak index
            set fraction [expr {$peak / $core_rating}]
            set key [expr {2 * $order + $rank}]
            if {$fraction > [lindex $best 0] || ($fraction == [lindex $best 0] && $key < $best_order)} {
                set best [list $fraction $path $peak [lindex $times $index] $quantity]
                set best_order $key
            }
        }
    }
    return $best
}

# capacitor, drift and core figures as fractions of rating, the worst over every instance in tops
proc stress::rating_figures {netlist tops waves t0 t1} {
    foreach kind {capacitor drift core} {
        set best {-1}
        foreach top $tops {
            switch -- $kind {
                capacitor { set result [capacitor_worst $waves [capacitors $netlist $top] $t0 $t1] }
                drift { set result [drift_worst $waves [drift_devices $netlist $top] $t0 $t1] }
                core { set result [core_worst $waves [core_devices $netlist $top] $t0 $t1] }
            }
            if {[lindex $result 0] > [lindex $best 0]} {
                set best $result
            }
        }
        lassign $best fraction path volts time quantity
        puts [format "worst %s: %s %s %.3f V at %.1f ns" $kind $path $quantity $volts [expr {$time * 1e9}]]
        measure::figure ${kind}_stress $fraction
    }
}
