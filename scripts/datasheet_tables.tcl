package require csv

namespace eval datasheet {}

proc datasheet::fail {message} {
    return -level 2 -code error -errorcode {DATASHEET} "datasheet: $message"
}

proc datasheet::slurp {path} {
    if {[catch {open $path} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc datasheet::number {text} {
    return [expr {[string is double -strict $text] && ![string match -nocase *nan* $text]
        && ![string match -nocase *inf* $text]}]
}

# values.csv of a run: row -> list of {where value}
proc datasheet::read_values {path} {
    set lines [split [string trim [slurp $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "$path: unexpected header '[lindex $lines 0]'"
    }
    set values [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != 5 || ![number [lindex $fields 2]]} {
            fail "$path: cannot read '$line'"
        }
        lassign $fields row where value
        dict lappend values $row [list $where $value]
    }
    return $values
}

# "name = number" lines that a bench printed in one run folder
proc datasheet::read_figures {folder} {
    set figures [dict create]
    set found 0
    foreach log {run.log post.log command.log} {
        set path [file join $folder $log]
        if {![file exists $path]} {
            continue
        }
        set found 1
        foreach line [split [slurp $path] \n] {
            if {[regexp {^([a-z][a-z0-9_]*) = (\S+)$} [string trim $line] -> name value] && [number $value]} {
                dict set figures $name $value
            }
        }
    }
    if {!$found} {
        fail "$folder holds no log"
    }
    return $figures
}

# least, typical and greatest of a list of {where value}, each with its where
proc datasheet::spread {pairs} {
    if {[llength $pairs] == 0} {
        fail "no values"
    }
    set typical ""
    set least [lindex $pairs 0]
    set greatest [lindex $pairs 0]
    foreach pair $pairs {
        lassign $pair where value
        if {$value < [lindex $least 1]} {
            set least $pair
        }
        if {$value > [lindex $greatest 1]} {
            set greatest $pair
        }
        if {$typical eq "" && ($where eq "tt" || [regexp {^tt [a-z_]+=[-0-9.]+$} $where])} {
            set typical $pair
        }
    }
    return [list $least $typical $greatest]
}

# a bench's figure at each corner folder that exists
proc datasheet::figure_pairs {run bench name corners} {
    set pairs {}
    foreach corner $corners {
        set folder [file join $run spec $bench $corner]
        if {![file isdirectory $folder]} {
            continue
        }
        set figures [read_figures $folder]
        if {![dict exists $figures $name]} {
            fail "$folder: $bench printed no $name"
        }
        lappend pairs [list $corner [dict get $figures $name]]
    }
    if {[llength $pairs] == 0} {
        fail "no run of $bench under $run"
    }
    return $pairs
}

proc datasheet::format_value {value} {
    if {$value == 0} {
        return 0
    }
    set magnitude [expr {abs($value)}]
    if {$magnitude >= 1000} {
        return [format %.0f $value]
    } elseif {$magnitude >= 100} {
        return [format %.1f $value]
    } elseif {$magnitude >= 1} {
        return [format %.2f $value]
    }
    return [format %.3g $value]
}

proc datasheet::cell {pair {with_where 1}} {
    if {$pair eq ""} {
        return "--"
    }
    lassign $pair where value
    set text [format_value $value]
    if {$with_where} {
        regsub -all { ([a-z_]+)=} $where {, \1 } where
        regsub { sample } $where {, sample } where
        append text " ($where)"
    }
    return $text
}

# an reStructuredText grid table
proc datasheet::grid {header rows} {
    set widths {}
    foreach column $header {
        lappend widths [string length $column]
    }
    foreach row $rows {
        if {[llength $row] != [llength $header]} {
            fail "a table row has [llength $row] cells, its header [llength $header]"
        }
        set index 0
        foreach text $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $text])}]
            incr index
        }
    }
    set rule "+"
    set head_rule "+"
    foreach width $widths {
        append rule [string repeat - [expr {$width + 2}]] +
        append head_rule [string repeat = [expr {$width + 2}]] +
    }
    set lines [list $rule [line $header $widths] $head_rule]
    foreach row $rows {
        lappend lines [line $row $widths] $rule
    }
    return [join $lines \n]
}

proc datasheet::line {cells widths} {
    set text "|"
    foreach cell $cells width $widths {
        append text " [format %-${width}s $cell] |"
    }
    return $text
}

# one table: each entry is {label kind source unit view}
# kind row reads values.csv, kind figure reads BENCH.NAME from the run folders of the corners
proc datasheet::table {entries sources corners} {
    set rows {}
    foreach entry $entries {
        lassign $entry label kind source unit view
        switch -- $kind {
            row {
                lassign [split $source :] config row
                set values [dict get $sources $config]
                if {![dict exists $values $row]} {
                    fail "the $config run has no row $row"
                }
                set pairs [dict get $values $row]
                set run "$config, row $row"
            }
            figure {
                lassign [split $source :] config figure
                lassign [split $figure .] bench name
                set pairs [figure_pairs [dict get $sources $config.folder] $bench $name $corners]
                set run "$config, $bench bench, $name"
            }
            default {
                fail "unknown kind '$kind'"
            }
        }
        lassign [spread $pairs] least typical greatest
        if {[llength $pairs] == 1} {
            lappend rows [list $label -- [cell $least 0] -- $unit $run $view]
        } else {
            lappend rows [list $label [cell $least] [cell $typical 0] [cell $greatest] $unit $run $view]
        }
    }
    return [grid {Parameter Min Typ Max Unit Run View} $rows]
}

# one figure of a bench at each corner, a column each: entries are {label name unit}
proc datasheet::corner_table {run bench entries corners} {
    set figures [dict create]
    foreach corner $corners {
        dict set figures $corner [read_figures [file join $run spec $bench $corner]]
    }
    set rows {}
    foreach entry $entries {
        lassign $entry label name unit
        set row [list $label]
        foreach corner $corners {
            if {![dict exists $figures $corner $name]} {
                fail "[file join $run spec $bench $corner]: $bench printed no $name"
            }
            lappend row [format_value [dict get $figures $corner $name]]
        }
        lappend row $unit
        lappend rows $row
    }
    return [grid [concat Parameter $corners Unit] $rows]
}

# input-referred noise contributions of one noise run, as a table
proc datasheet::noise_rows {path limit} {
    set values [noise_table::read $path]
    set rows {}
    foreach row [noise_table::rows $values] {
        lassign $row name current
        if {abs($current) < $limit} {
            continue
        }
        lappend rows [list $name [format %.1f $current]]
    }
    set gain_squared [expr {[dict get $values onoise_spectrum] / [dict get $values inoise_spectrum]}]
    return [grid {Source "fA/rtHz at 2.6 MHz"} $rows]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    source [file join [file dirname [info script]] noise_table.tcl]
    if {$argc != 3} {
        puts stderr "usage: tclsh scripts/datasheet_tables.tcl CHANNEL_RUN DRIVER_RUN OUTPUT"
        exit 2
    }
    lassign $argv channel_run driver_run output
    set corners {tt ss_hot ss_cold ff_cold}
    set sources [dict create]
    if {[catch {
        dict set sources channel [datasheet::read_values [file join $channel_run spec values.csv]]
        dict set sources channel.folder $channel_run
        dict set sources driver_switch [datasheet::read_values [file join $driver_run spec values.csv]]
        dict set sources driver_switch.folder $driver_run
        set stack "schematic, stack extracted"

        set sections {}
        lappend sections Transmit [datasheet::table [list \
            [list "Pulse amplitude" row channel:amplitude "% of vhv" $stack] \
            [list "Pulse amplitude, output stack alone" row driver_switch:amplitude "% of vhv" extracted] \
            [list "Rise time, 10 to 90%" row channel:rise ns $stack] \
            [list "Fall time, 90 to 10%" row channel:fall ns $stack] \
            [list "Stack device stress, vhv 12.6 V" row channel:stress V $stack] \
            [list "Stack device stress, 30 mismatch samples a corner" row channel:stress_mismatch V $stack] \
            [list "Preamplifier input in transmit, lowest" row channel:input_low V $stack] \
            [list "Preamplifier input in transmit, highest" row channel:input_high V $stack] \
            [list "Non-overlap at OUT, least" row channel:nonoverlap_least ns $stack] \
            [list "Non-overlap at OUT, most" row channel:nonoverlap_most ns $stack] \
        ] $sources $corners]
        lappend sections Receive [datasheet::table [list \
            [list "Transimpedance at 2.6 MHz, high range" row channel:transimpedance dBohm $stack] \
            [list "Transimpedance at 2.6 MHz, high range, RF at its true value" row channel:transimpedance_true dBohm $stack] \
            [list "Transimpedance at 2.6 MHz, low range" row channel:transimpedance_low dBohm $stack] \
            [list "Bandwidth, high range" row channel:bandwidth MHz $stack] \
            [list "Bandwidth, low range" row channel:bandwidth_low MHz $stack] \
            [list "Input noise at 2.6 MHz, high range" row channel:noise fA/rtHz $stack] \
            [list "Input noise at 2.6 MHz, RF at its true value" row channel:noise_true fA/rtHz $stack] \
            [list "Phase margin, high range" row channel:stability_high deg $stack] \
            [list "Phase margin, low range" row channel:stability_low deg $stack] \
            [list "Output error 2 us after the switch to receive" row channel:recovery mV $stack] \
            [list "Blind time after the switch to receive" figure channel:channel.blind_us us $stack] \
            [list "Echo transimpedance, whole channel" row channel:echo dBohm $stack] \
            [list "DC offset at VOUT in receive, VOUT less the input, nothing injected" row channel:offset mV $stack] \
            [list "Receive switch resistance" figure channel:noise.switch_ohm ohm $stack] \
            [list "Feedback resistance RF, as simulated" figure channel:ac.rf_model_kohm kohm $stack] \
            [list "Feedback resistance RF, true value" figure channel:ac.rf_true_kohm kohm $stack] \
            [list "Bias start-up time" row channel:startup us $stack] \
        ] $sources $corners]
        lappend sections "Power" [datasheet::table [list \
            [list "Receiver supply power in receive" row channel:power mW $stack] \
            [list "vhv idle power" figure channel:power.vhv_idle_mw mW $stack] \
            [list "Current from VQ in receive" figure channel:power.vq_receive_ua uA $stack] \
        ] $sources $corners]
        lappend sections "Abnormal operation" [datasheet::table [list \
            [list "Stack stress, dc in idle and receive" row channel:hold_stress V $stack] \
            [list "Stack stress, both supply orders" row channel:supply_stress V $stack] \
            [list "Preamplifier input, both supply orders, lowest" row channel:supply_input_low V $stack] \
            [list "Preamplifier input, both supply orders, highest" row channel:supply_input_high V $stack] \
            [list "Stack stress, conflicting inputs" row channel:conflict_stress V $stack] \
            [list "Preamplifier input, conflicting inputs, lowest" row channel:conflict_input_low V $stack] \
            [list "Preamplifier input, conflicting inputs, highest" row channel:conflict_input_high V $stack] \
            [list "Stack stress, vdd lost in a burst" row channel:dropout_stress V $stack] \
            [list "Preamplifier input, vdd lost, lowest" row channel:dropout_input_low V $stack] \
            [list "Preamplifier input, vdd lost, highest" row channel:dropout_input_high V $stack] \
        ] $sources $corners]
        lappend sections "Receive-path model against the transistors" [datasheet::table [list \
            [list "Transimpedance error at 2.6 MHz, high range" row channel:model dB "model, $stack"] \
            [list "Transimpedance error at 2.6 MHz, low range" row channel:model_low_range dB "model, $stack"] \
            [list "Model bandwidth, high range" row channel:model_bandwidth MHz "model, from $stack"] \
        ] $sources $corners]
        lappend sections "Receive-path model parameters" [datasheet::corner_table $channel_run model [list \
            [list "RF, high range" rf_high_kohm kohm] \
            [list "Cf, high range" cf_high_ff fF] \
            [list "RF, low range (with RF)" rf_low_kohm kohm] \
            [list "Cf, low range (with Cf)" cf_low_ff fF] \
            [list "Receive switch resistance" ron_ohm ohm] \
            [list "Stack capacitance at OUT" c_switch_in_pf pF] \
            [list "Stack capacitance at FOOT" c_switch_foot_pf pF] \
            [list "Amplifier input capacitance" c_gate_pf pF] \
            [list "gm of the NMOS input" gm_n_ms mS] \
            [list "gm of the PMOS input" gm_p_ms mS] \
            [list "Open-loop gain" a0_db dB] \
            [list "Gain-bandwidth" gbw_mhz MHz] \
            [list "Output pole" output_pole_mhz MHz] \
            [list "PMOS source corner" source_corner_mhz MHz] \
            [list "Amplifier input noise" vn_amplifier_nv nV/rtHz] \
            [list "Model input noise, high range" noise_model_fa fA/rtHz] \
            [list "Model input noise, low range" noise_model_low_fa fA/rtHz] \
            [list "Lowest VOUT, high range" vout_min_v V] \
            [list "Highest VOUT, high range" vout_max_v V] \
        ] $corners]
        lappend sections "Sequencer" [datasheet::table [list \
            [list "Failed checks of the self-checking bench" row channel:logic_bench "" RTL] \
            [list "Unknown outputs after reset" row channel:logic_reset "" RTL] \
            [list "Routing, DRC and antenna violations" row channel:flow_violations "" routed] \
            [list "Setup slack, worst of slow and fast, 5% derate" row channel:flow_setup ns routed] \
            [list "Hold slack, worst of slow and fast, 5% derate" row channel:flow_hold ns routed] \
        ] $sources $corners]
        lappend sections "Area" [datasheet::table [list \
            [list "Output stack (driver_switch), bounding box" row driver_switch:area um2 drawn] \
        ] $sources $corners]
        lappend sections "Noise contributions at ss_hot" [datasheet::noise_rows \
            [file join $channel_run spec noise ss_hot noise_contributions.txt] 20]
    } message]} {
        puts stderr $message
        exit 1
    }

    set text ".. generated by scripts/datasheet_tables.tcl from the run folders of a whole signoff run, do not edit\n"
    foreach {title table} $sections {
        append text "\n$title\n[string repeat ~ [string length $title]]\n\n$table\n"
    }
    set channel [open $output w]
    puts -nonewline $channel $text
    close $channel
}
