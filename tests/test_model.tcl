source [file join [file dirname [info script]] harness.tcl]
source [file join $root scripts model.tcl]

# complex arithmetic: (3 - 4j) / (1 + 2j) = -1 - 2j
near_list "complex quotient" {model::cdiv {3 -4} {1 2}} {-1 -2} 1e-12
near_list "complex product" {model::cmul {3 -4} {1 2}} {11 2} 1e-12
near "complex magnitude" {model::cabs {3 -4}} 5 1e-12
fails "division by zero" {model::cdiv {1 1} {0 0}} "*complex zero*"

# error in dB, either way round
near "model above" {model::error_db 100.3 100.1} 0.2 1e-9
near "model below" {model::error_db 100.1 100.3} 0.2 1e-9
fails "no number" {model::error_db 100.1 nan} "*not a number*"

# node renaming on an instance line, not on its parameters
same "gate renamed" {model::rename_node "XMN X IN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15" in GATE_IN} \
    "XMN X GATE_IN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15"
fails "no such terminal" {model::rename_node "XMN X IN VSS VSS sky130_fd_pr__nfet_01v8_lvt" vout A} "*0 terminals*"
fails "two such terminals" {model::rename_node "XMRESET IN RST IN VSS sky130_fd_pr__nfet_01v8" in A} "*2 terminals*"

# probes in the preamplifier
set probed [model::probe_preamp [slurp [file join $cases model_preamp.spice]]]
same "ports moved" {lindex [split $probed \n] 0} ".subckt preamp IN_PORT VOUT_PORT RST RANGE_LOW IBP VDD VSS"
same "feedback capacitor between the probes" {regexp -inline -line {^XCF \S+ \S+} $probed} {{XCF FEEDBACK_IN FEEDBACK_OUT}}
same "range switch on the feedback side" {regexp -inline -line {^XMRANGE \S+} $probed} {{XMRANGE FEEDBACK_IN}}
same "input gate" {regexp -inline -line {^XMN \S+ \S+} $probed} {{XMN X GATE_IN}}
same "amplifier drains" {llength [regexp -all -inline -line {^XMP?N?C AMPLIFIER_OUT } $probed]} 2
same "six probes" {llength [regexp -all -inline -line {^Vprobe_} $probed]} 6
same "wire capacitor left on the input" {regexp -inline -line {^CWIREIN \S+} $probed} {{CWIREIN IN}}
fails "no feedback capacitor" {model::probe_preamp [regsub -line {^XCF .*$} [slurp [file join $cases model_preamp.spice]] ""]} "*no xcf*"
fails "other port order" {model::probe_preamp [string map {"preamp IN VOUT" "preamp VOUT IN"} [slurp [file join $cases model_preamp.spice]]]} "*first ports*"

# wrdata of complex vectors
set sweep [model::read_sweep [file join $cases model_sweep.txt]]
near_list "sweep value" {model::value $sweep v(vout) 1e6} {0 2} 1e-12
near_list "sweep current" {model::value $sweep i(vprobe_out) 1e3} {1e-3 0} 1e-12
fails "no such frequency" {model::value $sweep v(vout) 2e6} "*no sweep point*"
fails "garbled sweep" {model::read_sweep [file join $cases model_sweep_garbled.txt]} "*row of*"
fails "missing sweep" {model::read_sweep [file join $cases no_such_sweep.txt]} "*cannot read*"

# amplifier two-port from two runs, built from Gm = 10 - 2j mS and Yo = 50 + 30j uS
set gm {10e-3 -2e-3}
set yo {50e-6 30e-6}
set runs {}
foreach {foot out} {{1 0.5} {-20 3} {0.3 -0.1} {5 1}} {
    set current [model::csub [list 0 0] [model::cadd [model::cmul $gm $foot] [model::cmul $yo $out]]]
    lappend runs [dict create frequency {1e6 2e6} v(xdut.foot) [list $foot $foot] v(vout) [list $out $out] \
        i(v.xdut.xpre.vprobe_amp) [list $current $current]]
}
lassign [model::amplifier [lindex $runs 0] [lindex $runs 1] 1e6] found_gm found_yo
near_list "amplifier gm" {set found_gm} $gm 1e-12
near_list "amplifier output admittance" {set found_yo} $yo 1e-12
fails "runs that do not separate" {model::amplifier [lindex $runs 0] [lindex $runs 0] 1e6} "*do not separate*"

# parameters of a stand-in of ideal elements, through ngspice
set folder [scratch_folder model]
write_file [file join $folder standin.sp] [string map [list @ROOT@ $root @SWEEPS@ [model::sweeps]] \
    [slurp [file join $cases model_standin.sp]]]
set here [pwd]
cd $folder
set status [catch {exec ngspice -b standin.sp > standin.log 2>@1}]
cd $here
report "stand-in simulated" [expr {!$status}] "ngspice failed, see [file join $folder standin.log]"
if {[catch {model::parameters [model::read_sweep [file join $folder echo_sweep.txt]] \
        [model::read_sweep [file join $folder test_sweep.txt]]} parameters]} {
    report "stand-in parameters" 0 $parameters
} else {
    foreach {name expected share} {
        ron 50 0.01 rf 100e3 0.01 cf 0.1e-12 0.02 c_switch_in 3.5e-12 0.02 c_switch_foot 1.1e-12 0.02
        gm_n 8e-3 0.01 gm_p 3e-3 0.02 g_out_n 20e-6 0.02 g_out_p 100e-6 0.05 c_source 300e-12 0.1
        c_gate 0.82e-12 0.1 c_gate_source 0.3e-12 0.1 c_out 0.12e-12 0.1
    } {
        near "stand-in $name" {dict get $parameters $name} $expected [expr {$share * $expected}]
    }
}

# cards for both ranges
set high [dict create rf 120e3 cf 0.1e-12 ron 40]
set low [dict create rf 25e3 cf 0.4e-12 ron 41]
set cards [split [model::cards $high $low {v_out 0.55}] \n]
same "two cards" {llength $cards} 2
same "high card" {lrange [lindex $cards 0] 0 3} {.model receive_path_high receive_path range_low=0}
same "low card" {lrange [lindex $cards 1] 0 3} {.model receive_path_low receive_path range_low=1}
same "both ranges' feedback on a card" {regexp -all -inline {(?:rf|cf)_(?:high|low)=\S+} [lindex $cards 1]} \
    {cf_high=1e-13 cf_low=4e-13 rf_high=120000 rf_low=25000}

# output limits from a ramp that clips at 0.1 and 1.7 V, rising and falling
set times {}
set rising {}
set falling {}
for {set k 0} {$k <= 1000} {incr k} {
    set time [expr {$k * 1e-8}]
    set level [expr {0.9 + 2.0 * ($k - 500) / 500.0}]
    lappend times $time
    lappend rising [expr {min(1.7, max(0.1, $level))}]
    lappend falling [expr {min(1.7, max(0.1, 1.8 - $level))}]
}
near "rising ramp, lower limit" {dict get [model::swing $times $rising 0 1e-5] v_out_min} 0.1 1e-9
near "rising ramp, upper limit" {dict get [model::swing $times $rising 0 1e-5] v_out_max} 1.7 1e-9
near "falling ramp, lower limit" {dict get [model::swing $times $falling 0 1e-5] v_out_min} 0.1 1e-9
near "falling ramp, upper limit" {dict get [model::swing $times $falling 0 1e-5] v_out_max} 1.7 1e-9
fails "ramp that never clips" {model::swing $times $rising 3e-6 7e-6} "*never reached*"
fails "window outside the wave" {model::swing $times $rising 0 2e-5} "*not inside*"
fails "wave and times apart" {model::swing [lrange $times 1 end] $rising 0 1e-5} "*times and*"

# wrdata of real vectors
write_file [file join $folder wave.txt] " time v(vout)\n 0 0.5\n 1e-6 0.7\n 2e-6 0.6"
same "wave read" {dict get [model::read_wave [file join $folder wave.txt]] v(vout)} {0.5 0.7 0.6}
write_file [file join $folder backwards.txt] " time v(vout)\n 0 0.5\n 2e-6 0.7\n 1e-6 0.6"
fails "time going backwards" {model::read_wave [file join $folder backwards.txt]} "*backwards*"
write_file [file join $folder garbled.txt] " time v(vout)\n 0 0.5\n 1e-6 oops"
fails "garbled wave" {model::read_wave [file join $folder garbled.txt]} "*oops*"
fails "frequency, not time" {model::read_wave [file join $cases model_sweep.txt]} "*no time column*"
fails "missing wave" {model::read_wave [file join $folder no_such_wave.txt]} "*cannot read*"

finish
