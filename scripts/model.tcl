namespace eval model {}

proc model::fail {message} {
    return -level 2 -code error -errorcode {MODEL} "model: $message"
}

# nodes of an instance line are the words before its subcircuit name and parameters
proc model::rename_node {line from to} {
    set words [regexp -all -inline {\S+} $line]
    set found 0
    for {set k 1} {$k < [llength $words]} {incr k} {
        set word [lindex $words $k]
        if {[string match *=* $word] || [string match -nocase sky130_* $word]} {
            break
        }
        if {[string equal -nocase $word $from]} {
            lset words $k $to
            incr found
        }
    }
    if {$found != 1} {
        fail "[lindex $words 0] has $found terminals on $from"
    }
    return [join $words " "]
}

# current probes in the preamplifier: its input port, the feedback network at both ends,
# the input gates, the amplifier drains and its output port
proc model::probe_preamp {text} {
    set moves {
        xrf in feedback_in xcf in feedback_in xmreset in feedback_in xmrange in feedback_in
        xrfh vout feedback_out xcf vout feedback_out xmreset vout feedback_out xrlow vout feedback_out xclow vout feedback_out
        xmn in gate_in xmp in gate_in
        xmnc vout amplifier_out xmpc vout amplifier_out
    }
    set probes {
        "Vprobe_in IN_PORT IN 0"
        "Vprobe_feedback IN FEEDBACK_IN 0"
        "Vprobe_return FEEDBACK_OUT VOUT 0"
        "Vprobe_gate IN GATE_IN 0"
        "Vprobe_amp AMPLIFIER_OUT VOUT 0"
        "Vprobe_out VOUT VOUT_PORT 0"
    }
    set lines {}
    set inside 0
    set seen {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+preamp\s} $line]} {
            set words [regexp -all -inline {\S+} $line]
            if {[string toupper [lrange $words 2 3]] ne "IN VOUT"} {
                fail "the preamplifier's first ports are not IN and VOUT: $line"
            }
            lset words 2 IN_PORT
            lset words 3 VOUT_PORT
            set line [join $words " "]
            set inside 1
        } elseif {$inside && [regexp -nocase {^\.ends} $line]} {
            lappend lines {*}$probes
            set inside 0
        } elseif {$inside && [regexp {^(\S+)\s} $line -> name]} {
            set name [string tolower $name]
            foreach {instance node target} $moves {
                if {$name eq $instance} {
                    set line [rename_node $line $node [string toupper $target]]
                    lappend seen $instance.$node
                }
            }
        }
        lappend lines $line
    }
    foreach {instance node target} $moves {
        if {"$instance.$node" ni $seen} {
            fail "no $instance with a terminal on $node in the preamplifier"
        }
    }
    return [join $lines \n]
}

# complex numbers as {re im}
proc model::cadd {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar + $br}] [expr {$ai + $bi}]]
}

proc model::csub {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar - $br}] [expr {$ai - $bi}]]
}

proc model::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc model::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0} {
        fail "division by a complex zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

proc model::cabs {a} {
    lassign $a ar ai
    return [expr {hypot($ar, $ai)}]
}

# wrdata of complex ac vectors with wr_singlescale and wr_vecnames:
# a frequency column, then the real and imaginary parts of each vector under its name twice
proc model::read_sweep {path} {
    if {[catch {open $path} channel]} {
        fail "cannot read $path"
    }
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne "frequency" || [llength $names] < 3 || [llength $names] % 2 == 0} {
        fail "$path has no frequency column and complex pairs in its header"
    }
    set vectors {}
    for {set k 1} {$k < [llength $names]} {incr k 2} {
        if {[lindex $names $k] ne [lindex $names [expr {$k + 1}]]} {
            fail "$path pairs [lindex $names $k] with [lindex $names [expr {$k + 1}]]"
        }
        lappend vectors [string tolower [lindex $names $k]]
    }
    set sweep [dict create frequency {}]
    foreach vector $vectors {
        dict set sweep $vector {}
    }
    foreach line [lrange $lines 1 end] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $names]} {
            fail "$path has a row of [llength $words] values against [llength $names] columns"
        }
        foreach word $words {
            if {![string is double -strict $word] || $word != $word} {
                fail "$path holds '$word'"
            }
        }
        dict lappend sweep frequency [lindex $words 0]
        set k 1
        foreach vector $vectors {
            dict lappend sweep $vector [lrange $words $k [expr {$k + 1}]]
            incr k 2
        }
    }
    if {[llength [dict get $sweep frequency]] < 2} {
        fail "$path holds fewer than two frequencies"
    }
    return $sweep
}

# the sweep point nearest a frequency, within 1%
proc model::point {sweep frequency} {
    set best -1
    set k 0
    foreach value [dict get $sweep frequency] {
        if {abs($value - $frequency) <= 0.01 * $frequency} {
            set best $k
        }
        incr k
    }
    if {$best < 0} {
        fail "no sweep point at $frequency Hz"
    }
    return $best
}

proc model::value {sweep vector frequency} {
    if {![dict exists $sweep $vector]} {
        fail "the sweep has no $vector"
    }
    return [lindex [dict get $sweep $vector] [point $sweep $frequency]]
}

# first-order high pass at the pmos source corner
proc model::high_pass {frequency corner} {
    set ratio [expr {double($frequency) / $corner}]
    return [cdiv [list 0 $ratio] [list 1 $ratio]]
}

# the amplifier as a two-port, from the echo run and the run with the test current into vout:
# the current from its drains into vout is -Gm v(foot) - Yo v(vout)
proc model::amplifier {echo test frequency} {
    set foot_echo [value $echo v(xdut.foot) $frequency]
    set out_echo [value $echo v(vout) $frequency]
    set current_echo [value $echo i(v.xdut.xpre.vprobe_amp) $frequency]
    set foot_test [value $test v(xdut.foot) $frequency]
    set out_test [value $test v(vout) $frequency]
    set current_test [value $test i(v.xdut.xpre.vprobe_amp) $frequency]
    set determinant [csub [cmul $foot_echo $out_test] [cmul $foot_test $out_echo]]
    if {[cabs $determinant] == 0} {
        fail "the two runs do not separate the amplifier at $frequency Hz"
    }
    set gm [cdiv [csub [cmul $current_test $out_echo] [cmul $current_echo $out_test]] $determinant]
    set yo [cdiv [csub [cmul $foot_test $current_echo] [cmul $foot_echo $current_test]] $determinant]
    return [list $gm $yo]
}

# frequency where Re(Gm) crosses a level, interpolated on a log scale
proc model::crossing {echo test level} {
    set previous {}
    foreach frequency [dict get $echo frequency] {
        set gm [lindex [lindex [amplifier $echo $test $frequency] 0] 0]
        if {$previous ne "" && ($gm - $level) * ($gm_previous - $level) <= 0 && $gm != $gm_previous} {
            set share [expr {($level - $gm_previous) / ($gm - $gm_previous)}]
            return [expr {exp(log($previous) + $share * log($frequency / $previous))}]
        }
        set previous $frequency
        set gm_previous $gm
    }
    fail "Re(Gm) never crosses [format %.4g $level] S"
}

# parameters from the ac runs of one range: resistances at the low frequency, capacitances at
# the middle one, and the amplifier's high-frequency asymptotes at the high one
proc model::parameters {echo test {low 1e3} {middle 1e6} {high 31.6e6}} {
    set pi [expr {acos(-1)}]
    set omega [expr {2 * $pi * $middle}]
    set omega_high [expr {2 * $pi * $high}]

    # receive switch
    set across [csub [value $echo v(out) $low] [value $echo v(xdut.foot) $low]]
    set ron [lindex [cdiv $across [value $echo i(v.xdut.xpre.vprobe_in) $low]] 0]
    if {$ron <= 0} {
        fail "switch resistance of $ron ohm"
    }
    set in [value $echo v(out) $middle]
    set foot [value $echo v(xdut.foot) $middle]
    set out [value $echo v(vout) $middle]
    set through [cdiv [csub $in $foot] [list $ron 0]]
    set into_channel [csub {1 0} [value $echo i(vprobe_transducer) $middle]]
    set into_preamp [value $echo i(v.xdut.xpre.vprobe_in) $middle]
    set c_switch_in [expr {[lindex [cdiv [csub $into_channel $through] $in] 1] / $omega}]
    set c_switch_foot [expr {[lindex [cdiv [csub $through $into_preamp] $foot] 1] / $omega}]

    # feedback network
    set feedback [cdiv [value $echo i(v.xdut.xpre.vprobe_feedback) $low] \
        [csub [value $echo v(xdut.foot) $low] [value $echo v(vout) $low]]]
    set rf [expr {1 / [lindex $feedback 0]}]
    set feedback [cdiv [value $echo i(v.xdut.xpre.vprobe_feedback) $middle] [csub $foot $out]]
    set cf [expr {[lindex $feedback 1] / $omega}]

    # wiring on the preamplifier's input and output
    set rest_in [csub [csub $into_preamp [value $echo i(v.xdut.xpre.vprobe_feedback) $middle]] \
        [value $echo i(v.xdut.xpre.vprobe_gate) $middle]]
    set c_wire_in [expr {[lindex [cdiv $rest_in $foot] 1] / $omega}]
    set rest_out [csub [cadd [value $echo i(v.xdut.xpre.vprobe_amp) $middle] \
        [value $echo i(v.xdut.xpre.vprobe_return) $middle]] [value $echo i(v.xdut.xpre.vprobe_out) $middle]]
    set c_wire_out [expr {[lindex [cdiv $rest_out $out] 1] / $omega}]

    # amplifier: the pmos side acts above the corner where its source capacitor holds
    lassign [amplifier $echo $test $low] gm_low yo_low
    lassign [amplifier $echo $test $high] gm_high yo_high
    set gm_n [lindex $gm_low 0]
    set g_out_n [lindex $yo_low 0]
    set corner [expr {$high / 10}]
    for {set pass 0} {$pass < 4} {incr pass} {
        set shape [high_pass $high $corner]
        set gm_p [expr {([lindex $gm_high 0] - $gm_n) / [lindex $shape 0]}]
        set corner [crossing $echo $test [expr {$gm_n + $gm_p / 2}]]
    }
    set shape [high_pass $high $corner]
    set g_out_p [expr {([lindex $yo_high 0] - $g_out_n) / [lindex $shape 0]}]
    set c_out [expr {([lindex $yo_high 1] - $g_out_p * [lindex $shape 1]) / $omega_high + $c_wire_out}]
    set c_source [expr {($gm_p + $g_out_p) / (2 * $pi * $corner)}]

    # gate capacitance to ground and to the pmos source, from the gate current at both ends
    set gate_c {}
    set bootstrap {}
    foreach frequency [list $low $high] {
        set w [expr {2 * $pi * $frequency}]
        set gate_foot [value $echo v(xdut.foot) $frequency]
        set gate_out [value $echo v(vout) $frequency]
        set source [cdiv [cadd [cmul [list $gm_p 0] $gate_foot] [cmul [list $g_out_p 0] $gate_out]] \
            [list [expr {$gm_p + $g_out_p}] [expr {$w * $c_source}]]]
        lappend bootstrap [lindex [csub {1 0} [cdiv $source $gate_foot]] 0]
        lappend gate_c [expr {[lindex [cdiv [value $echo i(v.xdut.xpre.vprobe_gate) $frequency] $gate_foot] 1] / $w}]
    }
    lassign $gate_c gate_low gate_high
    lassign $bootstrap bootstrap_low bootstrap_high
    set c_gate_source [expr {($gate_low - $gate_high) / ($bootstrap_low - $bootstrap_high)}]
    set c_gate [expr {$gate_high - $c_gate_source * $bootstrap_high + $c_wire_in}]

    # At -40 C the two-point split can put more than the whole gate capacitance on the source side.
    # The split is then taken with nothing to ground, so the total at the high end still holds.
    if {$c_gate < 0} {
        set c_gate_source [expr {($gate_high + $c_wire_in) / $bootstrap_high}]
        set c_gate 0.0
    }

    foreach {name value} [list rf $rf cf $cf ron $ron c_switch_in $c_switch_in c_switch_foot $c_switch_foot \
            gm_n $gm_n gm_p $gm_p g_out_n $g_out_n g_out_p $g_out_p c_source $c_source \
            c_gate $c_gate c_gate_source $c_gate_source c_out $c_out] {
        if {![string is double -strict $value] || $value != $value} {
            fail "$name is not a number: $value"
        }
        dict set parameters $name $value
    }
    return $parameters
}

# one .model card of the receive-path model for each range
proc model::cards {high low quiescent} {
    set shared [dict merge $high $quiescent]
    dict set shared rf_high [dict get $high rf]
    dict set shared cf_high [dict get $high cf]
    dict set shared rf_low [dict get $low rf]
    dict set shared cf_low [dict get $low cf]
    set shared [dict remove $shared rf cf]
    set lines {}
    foreach {range level} {high 0 low 1} {
        set words [list .model receive_path_$range receive_path range_low=$level]
        foreach name [lsort [dict keys $shared]] {
            lappend words $name=[format %.8g [dict get $shared $name]]
        }
        lappend lines [join $words " "]
    }
    return [join $lines \n]
}

# |model - transistors| in dB
proc model::error_db {model transistors} {
    foreach value [list $model $transistors] {
        if {![string is double -strict $value] || $value != $value} {
            fail "transimpedance is not a number: '$value'"
        }
    }
    return [expr {abs($model - $transistors)}]
}

# the output limits: the lowest and highest vout over a ramp window, which must end flat on
# both sides, within 5% of the whole excursion over its first and last tenth
proc model::swing {times vout t0 t1} {
    if {[llength $times] < 2 || [llength $times] != [llength $vout]} {
        fail "a waveform of [llength $times] times and [llength $vout] values"
    }
    if {$t1 <= $t0 || $t0 < [lindex $times 0] || $t1 > [lindex $times end]} {
        fail "the window $t0 to $t1 s is not inside the waveform"
    }
    set tenth [expr {($t1 - $t0) / 10.0}]
    set inside {}
    set first {}
    set last {}
    foreach time $times level $vout {
        if {$time < $t0 || $time > $t1} {
            continue
        }
        lappend inside $level
        if {$time <= $t0 + $tenth} {
            lappend first $level
        }
        if {$time >= $t1 - $tenth} {
            lappend last $level
        }
    }
    if {[llength $first] < 2 || [llength $last] < 2} {
        fail "too few points at the ends of the window"
    }
    set low [tcl::mathfunc::min {*}$inside]
    set high [tcl::mathfunc::max {*}$inside]
    set excursion [expr {$high - $low}]
    foreach end [list $first $last] {
        set span [expr {[tcl::mathfunc::max {*}$end] - [tcl::mathfunc::min {*}$end]}]
        if {$excursion <= 0 || $span > 0.05 * $excursion} {
            fail "vout still moves at an end of the ramp, so it never reached its limit"
        }
    }
    return [dict create v_out_min $low v_out_max $high]
}

# wrdata of real vectors with wr_singlescale and wr_vecnames, the scale first and rising
proc model::read_columns {path scale} {
    if {[catch {open $path} channel]} {
        fail "cannot read $path"
    }
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set names [string tolower [regexp -all -inline {\S+} [lindex $lines 0]]]
    if {[lindex $names 0] ne $scale || [llength $names] < 2} {
        fail "$path has no $scale column in its header"
    }
    set wave [dict create]
    foreach name $names {
        dict set wave $name {}
    }
    set previous -inf
    foreach line [lrange $lines 1 end] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $names]} {
            fail "$path has a row of [llength $words] values against [llength $names] columns"
        }
        foreach word $words name $names {
            if {![string is double -strict $word] || $word != $word} {
                fail "$path holds '$word'"
            }
            dict lappend wave $name $word
        }
        if {[lindex $words 0] < $previous} {
            fail "$path has its $scale going backwards"
        }
        set previous [lindex $words 0]
    }
    if {[llength [dict get $wave $scale]] < 2} {
        fail "$path holds fewer than two rows"
    }
    return $wave
}

proc model::read_wave {path} {
    return [read_columns $path time]
}

# the ac runs that model::parameters reads: the echo into the transducer node, then the test
# current into vout, each with the node voltages and every probe current
proc model::sweeps {} {
    set vectors {v(out) v(xdut.foot) v(vout) i(vprobe_transducer)}
    foreach probe {in feedback return gate amp out} {
        lappend vectors i(v.xdut.xpre.vprobe_$probe)
    }
    return [join [list \
        "ac dec 10 1k 100meg" "wrdata echo_sweep.txt $vectors" \
        "alter iecho acmag = 0" "alter itest acmag = 1" \
        "ac dec 10 1k 100meg" "wrdata test_sweep.txt $vectors" \
        "alter iecho acmag = 1" "alter itest acmag = 0"] \n]
}
