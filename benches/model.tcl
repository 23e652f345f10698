source [file join [file dirname [info script]] .. scripts model.tcl]

set root [pwd]
set dir $env(SIGNOFF_DIR)

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

proc slurp {path} {
    if {[catch {open $path} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc spill {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# ngspice's log, with every error line a failure
proc simulate {deck log} {
    set status [catch {exec ngspice -b $deck > $log 2>@1}]
    set text [slurp $log]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector|failed\s*$} $line]} {
            fail "ngspice on $deck: [string trim $line]"
        }
    }
    if {$status} {
        fail "ngspice on $deck exited with an error, see $log"
    }
    return $text
}

proc printed {text name log} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
        fail "no $name in $log"
    }
    return $value
}

# transistors, with current probes in the preamplifier
if {[catch {model::probe_preamp [slurp $env(SIGNOFF_NETLIST)]} cells]} {
    fail $cells
}
spill [file join $dir cells_probed.spice] $cells
spill [file join $dir header.spice] [slurp $env(SIGNOFF_HEADER)]

# each range from its own settled transient
set template [slurp [file join $root benches model_transistors.sp]]
cd $dir
foreach {range level} {high 0 low vdd} {
    set deck transistors_$range.sp
    spill $deck [string map [list @ROOT@ $root @RANGE_LEVEL@ $level @DECK@ $deck] $template]
    set text [simulate $deck transistors_$range.log]
    set transistors($range) [printed $text zt_dbohm transistors_$range.log]
    if {$range eq "high"} {
        dict set quiescent v_foot [printed $text foot_quiescent transistors_$range.log]
        dict set quiescent v_out [printed $text vout_quiescent transistors_$range.log]
    }
    file mkdir $range
    foreach sweep {echo test} {
        file rename -force ${sweep}_sweep.txt [file join $range ${sweep}_sweep.txt]
    }
    if {[catch {model::parameters [model::read_sweep [file join $range echo_sweep.txt]] \
            [model::read_sweep [file join $range test_sweep.txt]]} parameters($range)]} {
        fail "$range range: $parameters($range)"
    }
}

# the model, compiled into the run folder, at both ranges
spill model_cards.spice [model::cards $parameters(high) $parameters(low) $quiescent]
if {[catch {exec openvaf [file join $root model receive_path.va] -o receive_path.osdi 2>@1} message]} {
    fail "openvaf: $message"
}
set template [slurp [file join $root benches model_path.sp]]
foreach range {high low} {
    set deck model_$range.sp
    spill $deck [string map [list @ROOT@ $root @TEMP@ $env(SIGNOFF_TEMP) @RANGE@ $range] $template]
    set text [simulate $deck model_$range.log]
    set model($range) [printed $text zt_dbohm model_$range.log]
    set bandwidth($range) [printed $text bandwidth model_$range.log]
}

# figures
set pi [expr {acos(-1)}]
set high $parameters(high)
set gm [expr {[dict get $high gm_n] + [dict get $high gm_p]}]
set load [expr {[dict get $high c_out] + 3e-12}]
set figures [list \
    zt_error_db [model::error_db $model(high) $transistors(high)] \
    zt_error_low_db [model::error_db $model(low) $transistors(low)] \
    zt_model_dbohm $model(high) \
    zt_transistors_dbohm $transistors(high) \
    zt_model_low_dbohm $model(low) \
    zt_transistors_low_dbohm $transistors(low) \
    bw_model_mhz [expr {$bandwidth(high) / 1e6}] \
    bw_model_low_mhz [expr {$bandwidth(low) / 1e6}] \
    rf_high_kohm [expr {[dict get $high rf] / 1e3}] \
    cf_high_ff [expr {[dict get $high cf] * 1e15}] \
    rf_low_kohm [expr {[dict get $parameters(low) rf] / 1e3}] \
    cf_low_ff [expr {[dict get $parameters(low) cf] * 1e15}] \
    ron_ohm [dict get $high ron] \
    c_switch_in_pf [expr {[dict get $high c_switch_in] * 1e12}] \
    c_switch_foot_pf [expr {[dict get $high c_switch_foot] * 1e12}] \
    c_gate_pf [expr {([dict get $high c_gate] + [dict get $high c_gate_source]) * 1e12}] \
    gm_n_ms [expr {[dict get $high gm_n] * 1e3}] \
    gm_p_ms [expr {[dict get $high gm_p] * 1e3}] \
    a0_db [expr {20 * log10([dict get $high gm_n] / [dict get $high g_out_n])}] \
    gbw_mhz [expr {$gm / (2 * $pi * $load) / 1e6}] \
    output_pole_mhz [expr {([dict get $high g_out_n] + [dict get $high g_out_p]) / (2 * $pi * $load) / 1e6}] \
    source_corner_mhz [expr {([dict get $high gm_p] + [dict get $high g_out_p]) / (2 * $pi * [dict get $high c_source]) / 1e6}]]
foreach {name value} $figures {
    if {[string is double -strict $value] && $value == $value} {
        puts "$name = [format %.6g $value]"
    } else {
        fail "figure $name is not a number: $value"
    }
}
