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

# the settled transient runs on the plain cells, as the ac bench's does, because the probes
# change the matrix enough to send the transient at ff_cold into a false state
# the op that follows takes its nodesets, with a junction gmin of 1e-10 s for -40 c
set settle {
.control
set num_threads=1
save v(vout) v(xdut.foot)
tran 2n 8u 0 10n uic
meas tran vout_settled find v(vout) at=8u
wrnodev settled.ic
.endc
}
set sweep {
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
op
let vout_quiescent = v(vout)
let foot_quiescent = v(xdut.foot)
print vout_quiescent foot_quiescent

@SWEEPS@
ac lin 1 2.6meg 2.6meg
let zt_dbohm = db(v(vout))
print zt_dbohm

* the amplifier's own noise at vout, and the impedance that a current into vout sees
alter iecho acmag = 0
alter itest acmag = 1
ac lin 1 2.6meg 2.6meg
let output_ohm = mag(v(vout))
print output_ohm
alter iecho acmag = 1
alter itest acmag = 0
set sqrnoise
noise v(vout) iecho lin 1 2.6meg 2.6meg 1
let amplifier_noise = onoise.m.xdut.xpre.xmn.msky130_fd_pr__nfet_01v8_lvt + onoise.m.xdut.xpre.xmsource.msky130_fd_pr__pfet_01v8_lvt + onoise.m.xdut.xpre.xmp.msky130_fd_pr__pfet_01v8_lvt
print amplifier_noise
.endc
}

# a slow current ramp through both output limits, on the plain cells as well
set ramp {
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout)
tran 2n 23u 0 10n uic
wrdata swing.txt v(vout)
.endc
}
set sweep [string map [list @SWEEPS@ [model::sweeps]] $sweep]

# each range: its output limits, its own settled transient, then the probed sweeps
# each ramp peaks at about twice the current that takes vout from rest to a rail at ff_cold
set template [slurp [file join $root benches model_transistors.sp]]
cd $dir
foreach {range level amplitude} {high 0 20e-6 low vdd 90e-6} {
    set deck swing_$range.sp
    set source "Xtransducer out 0 transducer\nIswing 0 out dc 0 pwl(0 0 9u 0 13u -$amplitude 21u $amplitude 23u 0)"
    spill $deck [string map [list @ROOT@ $root @RANGE_LEVEL@ $level @CELLS@ cells.spice \
        @TRANSDUCER@ $source @CONTROL@ $ramp] $template]
    simulate $deck swing_$range.log
    file mkdir $range
    file rename -force swing.txt [file join $range swing.txt]
    if {[catch {
        set wave [model::read_wave [file join $range swing.txt]]
        model::swing [dict get $wave time] [dict get $wave v(vout)] 13e-6 21e-6
    } swing($range)]} {
        fail "$range range: $swing($range)"
    }

    set deck settle_$range.sp
    spill $deck [string map [list @ROOT@ $root @RANGE_LEVEL@ $level @CELLS@ cells.spice \
        @TRANSDUCER@ "Xtransducer out 0 transducer" @CONTROL@ $settle] $template]
    set text [simulate $deck settle_$range.log]
    set settled [printed $text vout_settled settle_$range.log]
    set nodesets [list ".options gmin=1e-10 itl1=500"]
    set levels {}
    foreach line [split [slurp settled.ic] \n] {
        if {[regexp {^\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)} $line -> node volts]} {
            lappend nodesets ".nodeset v($node) = $volts"
            dict set levels $node $volts
        }
    }
    foreach node {xdut.foot vout out} {
        if {![dict exists $levels $node]} {
            fail "no $node in settled.ic of the $range range"
        }
    }

    # the probes' own nodes start where their partners settled, or newton stalls at ff_cold
    foreach {node partner} {
        xdut.xpre.in xdut.foot xdut.xpre.feedback_in xdut.foot xdut.xpre.gate_in xdut.foot
        xdut.xpre.vout vout xdut.xpre.amplifier_out vout xdut.xpre.feedback_out vout transducer out
    } {
        lappend nodesets ".nodeset v($node) = [dict get $levels $partner]"
    }
    spill nodeset_$range.spice [join $nodesets \n]

    set deck transistors_$range.sp
    set probed "Vprobe_transducer out transducer 0\nXtransducer transducer 0 transducer\nItest 0 vout dc 0 ac 0\n.include nodeset_$range.spice"
    spill $deck [string map [list @ROOT@ $root @RANGE_LEVEL@ $level @CELLS@ cells_probed.spice \
        @TRANSDUCER@ $probed @CONTROL@ $sweep] $template]
    set text [simulate $deck transistors_$range.log]
    if {[string match "*Transient op started*" $text]} {
        fail "the $range range's operating point did not converge from its nodesets, see transistors_$range.log"
    }
    set transistors($range) [printed $text zt_dbohm transistors_$range.log]
    set quiescent_out [printed $text vout_quiescent transistors_$range.log]
    set op_error($range) [expr {1e3 * abs($quiescent_out - $settled)}]
    if {$range eq "high"} {
        set amplifier_noise [printed $text amplifier_noise transistors_$range.log]
        set output_ohm [printed $text output_ohm transistors_$range.log]
        if {$amplifier_noise <= 0 || $output_ohm <= 0} {
            fail "amplifier noise of $amplifier_noise V2/Hz through $output_ohm ohm"
        }
        dict set quiescent v_foot [printed $text foot_quiescent transistors_$range.log]
        dict set quiescent v_out $quiescent_out
        set quiescent [dict merge $quiescent $swing(high)]
    }
    foreach name {echo test} {
        file rename -force ${name}_sweep.txt [file join $range ${name}_sweep.txt]
    }
    if {[catch {model::parameters [model::read_sweep [file join $range echo_sweep.txt]] \
            [model::read_sweep [file join $range test_sweep.txt]]} parameters($range)]} {
        fail "$range range: $parameters($range)"
    }
}

# the amplifier's noise as a gate voltage, from its noise current at vout
set gm [expr {[dict get $parameters(high) gm_n] + [dict get $parameters(high) gm_p]}]
dict set quiescent vn_amplifier [expr {sqrt($amplifier_noise) / $output_ohm / $gm}]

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
    set noise($range) [printed $text noise_model_fa model_$range.log]
}

# figures
set pi [expr {acos(-1)}]
set high $parameters(high)
set load [expr {[dict get $high c_out] + 3e-12}]
set figures [list \
    zt_error_db [model::error_db $model(high) $transistors(high)] \
    zt_error_low_db [model::error_db $model(low) $transistors(low)] \
    op_error_mv [expr {max($op_error(high), $op_error(low))}] \
    zt_model_dbohm $model(high) \
    zt_transistors_dbohm $transistors(high) \
    zt_model_low_dbohm $model(low) \
    zt_transistors_low_dbohm $transistors(low) \
    bw_model_mhz [expr {$bandwidth(high) / 1e6}] \
    bw_model_low_mhz [expr {$bandwidth(low) / 1e6}] \
    vout_min_v [dict get $swing(high) v_out_min] \
    vout_max_v [dict get $swing(high) v_out_max] \
    vout_min_low_v [dict get $swing(low) v_out_min] \
    vout_max_low_v [dict get $swing(low) v_out_max] \
    noise_model_fa $noise(high) \
    noise_model_low_fa $noise(low) \
    vn_amplifier_nv [expr {1e9 * [dict get $quiescent vn_amplifier]}] \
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
