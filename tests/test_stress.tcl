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

finish
