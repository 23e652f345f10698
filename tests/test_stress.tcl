source [file join [file dirname [info script]] harness.tcl]
source [file join $root scripts measure.tcl]
source [file join $root scripts stress.tcl]

# worst as {volts device quantity time}, volts and time to a tolerance
proc worst_is {name script volts device quantity time} {
    if {[catch {uplevel 1 $script} value]} {
        report $name 0 "raised '$value'"
        return
    }
    lassign $value got_volts got_device got_quantity got_time
    set ok [expr {abs($got_volts - $volts) < 1e-9 && $got_device eq $device
        && $got_quantity eq $quantity && abs($got_time - $time) < 1e-15}]
    report $name $ok "got {$value}, expected {$volts $device $quantity $time}"
}

# flattening, with tests/cases/kit standing for the kit's model files
set stress::kit_roots [list [file join $cases kit]]
set expected [list \
    {xdut.xupper.xm1 vhv ctl xdut.xupper.mid} \
    {xdut.xupper.xm2 xdut.xupper.mid vbias out} \
    {xdut.m3 vhv ctl xdut.inner}]
same devices_flat {stress::devices $cases/stress_top.sp xdut *g5v0d10v5*} $expected
same devices_case {stress::devices $cases/stress_top.sp XDUT *G5V0D10V5*} $expected
same devices_other {lindex [stress::devices $cases/stress_top.sp xother *nfet_g5v0d10v5*] 1} \
    {xother.xupper.xm2 xother.xupper.mid vbias out2}
same devices_dotted {stress::devices $cases/stress_top.sp xdut.xupper *01v8*} \
    {{xdut.xupper.xf1 out ctl 0}}
same devices_two_files {
    llength [stress::devices [list $cases/stress_cells.spice $cases/stress_top.sp] xdut *g5v0d10v5*]
} 3
set stress::kit_roots {}
fails devices_kit_read {stress::devices $cases/stress_top.sp xdut *g5v0d10v5*} "*no .ends*"
set stress::kit_roots [list [file join $cases kit]]
fails devices_no_file {stress::devices $cases/absent.sp xdut *g5v0d10v5*} "*no netlist*"
fails devices_no_top {stress::devices $cases/stress_top.sp xdriver *g5v0d10v5*} "*no instance xdriver*"
fails devices_missing_subckt {stress::devices $cases/stress_missing.sp xdut *g5v0d10v5*} \
    "*subckt half*not define*"
fails devices_none {stress::devices $cases/stress_top.sp xdut *g5v0d16v0*} "*no device*"

# waves: three devices on a 10-point time axis
set time {0 1 2 3 4 5 6 7 8 9}
set waves [dict create time $time \
    a_d {0 1 2 3 4 5 4 3 2 1} a_g {0 0 0 0 0 0 0 0 0 0} a_s {0 0 0 0 0 0 0 0 0 0} \
    b_d {0 0 0 0 0 0 0 0 0 0} b_g {0 1 1 1 -7 1 1 1 1 1} b_s {0 0 0 0 0 0 0 0 0 0} \
    c_d {0 0 0 0 0 0 0 0 0 9} c_g {0 0 1 0 0 0 0 0 0 0} c_s {0 0 -3 0 0 0 0 0 0 0}]
set a {a a_d a_g a_s}
set b {b b_d b_g b_s}
set c {c c_d c_g c_s}

# the worst device first and last, through vds and vgs
worst_is worst_vds_first {stress::worst $waves [list $a $c] 0 8} 5.0 a vds 5
worst_is worst_vds_last {stress::worst $waves [list $c $a] 0 8} 5.0 a vds 5
worst_is worst_vgs_first {stress::worst $waves [list $b $a] 0 8} 7.0 b vgs 4
worst_is worst_vgs_last {stress::worst $waves [list $a $b] 0 8} 7.0 b vgs 4

# a negative source lifts vgs above vds of the same device
worst_is worst_source {stress::worst $waves [list $c] 0 3} 4.0 c vgs 2

# window limits, with the spike at 9 V outside and an interpolated end
worst_is worst_window {stress::worst $waves [list $c] 5 8.5} 4.5 c vds 8.5
worst_is worst_inside {stress::worst $waves [list $a] 6.5 8} 3.5 a vds 6.5

# ground and global nodes
dict set waves out {0 0 0 0 -6 0 0 0 0 0}
worst_is worst_ground {stress::worst $waves [list {g out 0 0}] 0 9} 6.0 g vds 4

fails worst_node_absent {stress::worst $waves [list $a {d missing_node a_g a_s}] 0 8} \
    "*missing_node*not in the raw file*"
fails worst_window_empty {stress::worst $waves [list $a] 5 5} "*empty*"
fails worst_window_outside {stress::worst $waves [list $a] 0 12} "*outside*"
fails worst_no_devices {stress::worst $waves {} 0 8} "*no devices*"

# ratings: results as {fraction path volts time quantity}
proc rated_is {name script fraction path volts time quantity} {
    if {[catch {uplevel 1 $script} value]} {
        report $name 0 "raised '$value'"
        return
    }
    lassign $value got_fraction got_path got_volts got_time got_quantity
    set ok [expr {abs($got_fraction - $fraction) < 1e-9 && $got_path eq $path
        && abs($got_volts - $volts) < 1e-9 && abs($got_time - $time) < 1e-15 && $got_quantity eq $quantity}]
    report $name $ok "got {$value}, expected {$fraction $path $volts $time $quantity}"
}

# kit elements of the netlist, with plain C cards and a mos used as a capacitor left to their own checks
same capacitors_found {stress::capacitors $cases/rating_top.sp xdut} [list \
    {xdut.xplates.xc1 vhv out 5.0} {xdut.xplates.xc2 out 0 5.0} \
    {xdut.xplates.xc3 vhv xdut.xplates.inner 5.5} {xdut.xplates.xv1 xdut.xplates.inner out 2.0} \
    {xdut.xplates.xv2 xdut.xplates.inner 0 2.0} {xdut.x4 xdut.g3 0 5.0}]
same drift_found {stress::drift_devices $cases/rating_top.sp xdut} \
    {{xdut.xmd1 out ctl 0 n} {xdut.xmd2 xdut.g3 ctl vhv p}}
same core_found {stress::core_devices $cases/rating_top.sp xdut} \
    {{xdut.xmk1 xdut.sense ctl 0} {xdut.xmk2 xdut.sense ctl vdd} {xdut.xmcap 0 xdut.sense 0}}
fails capacitor_one_terminal {stress::capacitors $cases/rating_one_terminal.sp xdut} \
    "*capacitor xdut.x4*2 to 2 terminals*gives 1"
fails capacitors_none {stress::capacitors $cases/rating_top.sp xbare} "*no kit capacitor below xbare*"
fails drift_none {stress::drift_devices $cases/rating_top.sp xbare} "*no g5v0d16v0 device*"
fails core_none {stress::core_devices $cases/rating_top.sp xbare} "*no device*"
fails capacitors_no_file {stress::capacitors $cases/absent.sp xdut} "*no netlist*"

# capacitors: across 7.5 V of a MiM between two high plates, 6.6 V of a VPP and -2.6 V of a varactor
set waves [dict create time $time \
    p {0 0 12 12 12 12 12 12 12 12} q {0 0 9 9 9 9 4.5 9 9 9} \
    r {0 0 0 0 10 0 0 0 0 0} s {0 0 0 0 3.4 0 0 0 0 0} \
    u {0 0 0 -2.6 0 0 0 0 0 0}]
set mim {mim p q 5.0}
set vpp {vpp r s 5.5}
set var {var u 0 2.0}
rated_is capacitor_mim {stress::capacitor_worst $waves [list $mim] 0 9} 1.5 mim 7.5 6 across
rated_is capacitor_vpp {stress::capacitor_worst $waves [list $vpp] 0 9} 1.2 vpp 6.6 4 across
rated_is capacitor_var {stress::capacitor_worst $waves [list $var] 0 9} 1.3 var 2.6 3 across
rated_is capacitor_worst_first {stress::capacitor_worst $waves [list $mim $var] 0 9} 1.5 mim 7.5 6 across
rated_is capacitor_worst_last {stress::capacitor_worst $waves [list $var $mim] 0 9} 1.5 mim 7.5 6 across

# the varactor's 2.6 V outranks the VPP's 6.6 V by fraction
rated_is capacitor_fraction_first {stress::capacitor_worst $waves [list $vpp $var] 0 9} 1.3 var 2.6 3 across
rated_is capacitor_fraction_last {stress::capacitor_worst $waves [list $var $vpp] 0 9} 1.3 var 2.6 3 across
rated_is capacitor_window_end {stress::capacitor_worst $waves [list $mim] 5 5.5} 1.05 mim 5.25 5.5 across

fails capacitor_node_absent {stress::capacitor_worst $waves [list $mim {gone p missing_node 5.0}] 0 9} \
    "*missing_node*not in the raw file*"
fails capacitor_window_empty {stress::capacitor_worst $waves [list $mim] 4 4} "*empty*"
fails capacitor_window_outside {stress::capacitor_worst $waves [list $mim] -1 9} "*outside*"
fails capacitor_none {stress::capacitor_worst $waves {} 0 9} "*no capacitors*"
fails capacitor_no_time {stress::capacitor_worst [dict remove $waves time] [list $mim] 0 9} "*no time*"

# drift devices: 14 V off, 10 V on an nfet driven at 1 V and 10.5 V with only 0.4 V on its gate,
# a pfet with 1 V of vsg and 10.5 V of vds, and 6.05 V of vgs
set waves [dict create time $time \
    d1 {0 0 14 0 0 0 0 0 0 0} g1 {0 0 0 0 0 0 0 0 0 0} \
    d2 {0 0 0 0 0 10 0 10.5 0 0} g2 {1 1 1 1 1 1 1 0.4 1 1} \
    d3 {12 12 12 12 1.5 12 12 12 12 12} g3 {11 11 11 11 11 11 11 11 11 11} s3 {12 12 12 12 12 12 12 12 12 12} \
    d4 {0 0 0 0 0 0 0 0 0 0} g4 {0 0 0 6.05 0 0 0 0 0 0}]
set off {off d1 g1 0 n}
set on {on d2 g2 0 n}
set pfet {pfet d3 g3 s3 p}
set gate {gate d4 g4 0 n}
rated_is drift_off {stress::drift_worst $waves [list $off] 0 9} 0.875 off 14.0 2 vds_off
rated_is drift_on {stress::drift_worst $waves [list $on] 0 9} [expr {10 / 11.0}] on 10.0 5 vds_on
rated_is drift_pfet_on {stress::drift_worst $waves [list $pfet] 0 9} 1.05 pfet 10.5 4 vds_on
rated_is drift_gate {stress::drift_worst $waves [list $gate] 0 9} 1.1 gate 6.05 3 vgs
rated_is drift_worst_first {stress::drift_worst $waves [list $pfet $on] 0 9} 1.05 pfet 10.5 4 vds_on
rated_is drift_worst_last {stress::drift_worst $waves [list $on $pfet] 0 9} 1.05 pfet 10.5 4 vds_on
rated_is drift_gate_first {stress::drift_worst $waves [list $gate $off] 0 9} 1.1 gate 6.05 3 vgs
rated_is drift_gate_last {stress::drift_worst $waves [list $off $gate] 0 9} 1.1 gate 6.05 3 vgs

fails drift_polarity {stress::drift_worst $waves [list {bad d1 g1 0 x}] 0 9} "*polarity*"
fails drift_node_absent {stress::drift_worst $waves [list {gone d1 missing_node 0 n}] 0 9} \
    "*missing_node*not in the raw file*"
fails drift_window_empty {stress::drift_worst $waves [list $off] 6 2} "*empty*"
fails drift_none {stress::drift_worst $waves {} 0 9} "*no devices*"

# core devices: 2.34 V of vds, and a pfet gate 0.345 V under ground with its source on 1.8 V
set waves [dict create time $time \
    kd {0 0 0 0 0 0 2.34 0 0 0} kg {1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8} \
    pd {1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8} pg {1.8 1.8 -0.345 1.8 1.8 1.8 1.8 1.8 1.8 1.8} \
    ps {1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8}]
set nmos {nmos kd kg 0}
set pmos {pmos pd pg ps}
rated_is core_vds {stress::core_worst $waves [list $nmos] 0 9} 1.2 nmos 2.34 6 vds
rated_is core_vgs {stress::core_worst $waves [list $pmos] 0 9} 1.1 pmos 2.145 2 vgs
rated_is core_worst_first {stress::core_worst $waves [list $nmos $pmos] 0 9} 1.2 nmos 2.34 6 vds
rated_is core_worst_last {stress::core_worst $waves [list $pmos $nmos] 0 9} 1.2 nmos 2.34 6 vds
rated_is core_window {stress::core_worst $waves [list $nmos $pmos] 0 5} 1.1 pmos 2.145 2 vgs

# a drain that follows its source swings widely but holds only 0.1 V
dict set waves fd {0 5 0 5 0 5 0 5 0 5}
dict set waves fs {0.1 5.1 0.1 5.1 0.1 5.1 0.1 5.1 0.1 5.1}
set follower {follower fd fs fs}
rated_is core_follower_first {stress::core_worst $waves [list $follower $nmos] 0 9} 1.2 nmos 2.34 6 vds
rated_is core_follower_last {stress::core_worst $waves [list $nmos $follower] 0 9} 1.2 nmos 2.34 6 vds
rated_is core_follower_alone {stress::core_worst $waves [list $follower] 0 9} [expr {0.1 / 1.95}] follower 0.1 0 vds
fails core_node_absent {stress::core_worst $waves [list {gone kd missing_node 0}] 0 9} \
    "*missing_node*not in the raw file*"
fails core_window_empty {stress::core_worst $waves [list $nmos] 9 9} "*empty*"
fails core_none {stress::core_worst $waves {} 0 9} "*no devices*"

finish
