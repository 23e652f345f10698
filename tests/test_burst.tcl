source [file join [file dirname [info script]] harness.tcl]

# command times come from the deck itself, so a post that drifts from its deck fails here
set cards [deck_cards [file join $root benches burst.sp]]
set ups [commands $cards Vtx_high rise]
set downs [commands $cards Vtx_high fall]
set receive [commands $cards Vrx rise]
set leave [lindex [commands $cards Vrx fall] 0]
if {[llength $ups] != 8 || [llength $downs] != 8 || [llength $receive] != 2} {
    error "burst.sp no longer has two bursts of four pulses and two receives"
}

# stop times of the main run, the first cycle (idle and each end of a range) and the receive exit
set stops {}
foreach card $cards {
    if {[regexp -nocase {^\s*tran\s+\S+\s+(\S+)} $card -> stop]} {
        lappend stops [seconds $stop]
    }
}
if {[llength $stops] != 4} {
    error "burst.sp no longer has a main run, two first-cycle runs and a receive exit"
}
lassign $stops stop first_stop - exit_stop
set first_rise [lindex [commands $cards Vfirst_tx_high rise] 0]
set first_fall [lindex [commands $cards Vfirst_tx_high fall] 0]
set exit_rise [lindex [commands $cards Vexit_tx_high rise] 0]

# the deck's table of floating nodes, carried into the stand-in's run.sp
set table ""
foreach card $cards {
    if {[regexp {^\s*set\s+floating\s*=} $card]} {
        set table $card
    }
}
if {![regexp {\(([^)]*)\)} $table -> words]} {
    error "burst.sp has no table of floating nodes"
}
set labels [lmap {label node reference low high} [regexp -all -inline {\S+} $words] {set label}]
set start_names [list idle {*}[concat {*}[lmap label $labels {list ${label}_low ${label}_high}]] receive]
set run_text [string map [list "\n.end\n" "\n.control\n$table\n.endc\n.end\n"] [slurp [file join $cases driver_run.sp]]]

# The starts after the main run hold 4.4 V at most (MN2's vds), unless stresses gives a start a
# vgs on MP1 ({name volts time}). Each start ends where its run in the deck ends.
proc write_starts {folder stresses} {
    global start_names first_stop exit_stop
    foreach name $start_names {
        set stop [expr {$name eq "receive" ? $exit_stop : $first_stop}]
        set pg [list 0 10.8]
        foreach stress $stresses {
            lassign $stress which volts time
            if {$which eq $name} {
                lappend pg {*}[triangle $time 1e-9 [expr {12.6 - $volts}] 10.8]
            }
        }
        lappend pg $stop 10.8
        set pg [lsort -real -stride 2 -index 0 $pg]
        set waves [dict create v(vhv) [list 0 12.6 $stop 12.6] v(xdut.xdrv.m1) [list 0 4.0 $stop 4.0] \
            v(xdut.xdrv.m2) [list 0 8.4 $stop 8.4] v(xdut.xdrv.ng1) [list 0 1.8 $stop 1.8] \
            v(xdut.xdrv.ng2) [list 0 5.8 $stop 5.8] v(xdut.xdrv.pg) $pg]
        write_raw [file join $folder burst_$name.raw] [list time {*}[dict keys $waves]] [sample_waves $waves]
    }
}
set start [lindex $ups 0]
set windows [list $start [expr {[lindex $receive 0] + 500e-9}] $leave [expr {[lindex $receive 1] + 500e-9}]]

# The output moves 3 ns after each command. Ramps of 10 ns give 8 ns at 10-90% and ramps of 15 ns
# give 12 ns, with one slow pulse (20 ns rise for 16 ns, 25 ns fall for 20 ns) and one pulse from
# 0.6 V to 11.94 V (90% of 12.6 V).
proc make_run {folder order {names {}} {cells {}} {stresses {}}} {
    global ups downs start stop windows run_text
    file mkdir $folder
    if {$order eq "forward"} {
        set low_pulse 7
        set slow_edge 0
        set worst_gate 4.7
        set worst_drain 4.6
    } else {
        set low_pulse 0
        set slow_edge 7
        set worst_gate 4.4
        set worst_drain 4.7
    }

    set out {0 0}
    set k 0
    foreach up $ups down $downs {
        if {$order eq "flat"} {
            break
        }
        set floor 0.0
        set height 12.6
        if {$k == $low_pulse} {
            set floor 0.6
            set height 11.94
            lappend out [expr {$up - 150e-9}] 0 [expr {$up - 20e-9}] $floor
        }
        set rise [expr {$k == $slow_edge ? 20e-9 : 10e-9}]
        set fall [expr {$k == $slow_edge ? 25e-9 : 15e-9}]
        lappend out [expr {$up + 3e-9}] $floor [expr {$up + 3e-9 + $rise}] $height \
            [expr {$down + 3e-9}] $height [expr {$down + 3e-9 + $fall}] 0
        incr k
    }
    lappend out $stop 0
    set vhv [list 0 0 200e-9 12.6 $stop 12.6]

    # preamplifier input, with its extremes 1 ns inside the windows and larger swings 0.5 ns outside
    lassign $windows first_from first_until second_from second_until
    set extremes {-0.25 1.9}
    if {$order ne "forward"} {
        set extremes [lreverse $extremes]
    }
    set foot [list 0 0 [expr {$first_from - 50e-9}] 0 [expr {$first_from - 2e-9}] -2.0 \
        [expr {$first_from - 0.5e-9}] 0]
    lappend foot {*}[triangle [expr {$first_from + 1e-9}] 0.5e-9 [lindex $extremes 0]]
    lappend foot {*}[triangle [expr {$first_until - 1e-9}] 0.5e-9 1.2]
    lappend foot [expr {$first_until + 0.5e-9}] 0 [expr {$first_until + 1e-9}] 5.0 \
        [expr {$second_from - 1e-9}] 5.0 [expr {$second_from - 0.5e-9}] 0
    lappend foot {*}[triangle [expr {$second_from + 1e-9}] 0.5e-9 -0.1]
    lappend foot {*}[triangle [expr {$second_until - 1e-9}] 0.5e-9 [lindex $extremes 1]]
    lappend foot [expr {$second_until + 0.5e-9}] 0 [expr {$second_until + 1e-9}] -3.0 $stop -3.0
    set foot [lsort -real -stride 2 -index 0 $foot]

    # 4 V for each device of the stack, with 7 V of vds on MN1 before the window, and the worst vgs
    # on MP1 at the first edge and the worst vds on MN1 at the end
    set m1 [list 0 0 200e-9 4.0]
    lappend m1 {*}[triangle [expr {$start - 200e-9}] 50e-9 7.0 4.0]
    lappend m1 {*}[triangle [expr {$stop - 2e-9}] 1e-9 $worst_drain 4.0]
    lappend m1 $stop 4.0
    set m2 [list 0 0 200e-9 8.4 $stop 8.4]
    set ng1 [list 0 0 200e-9 1.8 $stop 1.8]
    set ng2 [list 0 0 200e-9 5.8 $stop 5.8]
    set pg [list 0 0 200e-9 10.8]
    lappend pg {*}[triangle [expr {$start + 2e-9}] 1e-9 [expr {12.6 - $worst_gate}] 10.8]
    lappend pg $stop 10.8

    set waves [dict create v(out) $out v(vhv) $vhv v(xdut.foot) $foot v(xdut.xdrv.m1) $m1 \
        v(xdut.xdrv.m2) $m2 v(xdut.xdrv.ng1) $ng1 v(xdut.xdrv.ng2) $ng2 v(xdut.xdrv.pg) $pg]
    if {$names eq ""} {
        set names [list time {*}[dict keys $waves]]
    }
    write_raw [file join $folder burst.raw] $names [sample_waves $waves]

    # netlist, with the device cards reversed for the second order
    write_netlist $folder driver_run.sp [expr {$order ne "forward"}] $cells
    write_file [file join $folder run.sp] $run_text
    write_starts $folder $stresses
    return $folder
}

set scratch [scratch_folder burst]

# known answers, in both orders
set worst [dict create \
    forward [list 4.7 "main xdut.xdrv.xmp1 vgs at [format %.1f [expr {($start + 2e-9) * 1e9}]] ns"] \
    reverse [list 4.7 "main xdut.xdrv.xmn1 vds at [format %.1f [expr {($stop - 2e-9) * 1e9}]] ns"]]
foreach order {forward reverse} {
    set result [run_post burst [make_run $scratch/$order $order]]
    lassign [dict get $worst $order] volts line
    figure_near amplitude_$order $result amplitude_pct 90.0 1e-6
    figure_near rise_$order $result rise_ns 16.0 1e-3
    figure_near fall_$order $result fall_ns 20.0 1e-3
    figure_near stress_$order $result stress_v $volts 1e-6
    output_has worst_device_$order $result "*worst: $line*"
    figure_near input_low_$order $result rx_in_min_v -0.25 1e-6
    figure_near input_high_$order $result rx_in_max_v 1.9 1e-6

    # MN1's drain sets the drift device, driven at 1.8 V, and the capacitor holds 8.4 V less it
    set drain [expr {$order eq "forward" ? 4.6 : 4.7}]
    figure_near capacitor_stress_$order $result capacitor_stress 0.88 1e-6
    figure_near drift_stress_$order $result drift_stress [expr {$drain / 11}] 1e-6
    output_has drift_named_$order $result \
        "*worst drift: xdut.xdrv.xmd1 vds_on ${drain}00 V at [format %.1f [expr {($stop - 2e-9) * 1e9}]] ns*"
    figure_near core_stress_$order $result core_stress [expr {10.8 / 1.95}] 1e-5
}

# the worst over the starts, with the larger stress in a range end and then in the receive exit
set early [expr {$first_rise + 2e-9}]
set late [expr {$exit_rise + 2e-9}]
set range_end [lindex $start_names end-1]
set lines [list "$range_end xdut.xdrv.xmp1 vgs at [format %.1f [expr {$early * 1e9}]] ns"  "receive xdut.xdrv.xmp1 vgs at [format %.1f [expr {$late * 1e9}]] ns"]
foreach order {range_first receive_first} volts {{5.6 5.3} {5.3 5.6}} line $lines {
    lassign $volts range_volts receive_volts
    set stresses [list [list $range_end $range_volts $early] [list receive $receive_volts $late]  [list idle 5.1 [expr {$early + 3e-9}]]]
    set result [run_post burst [make_run $scratch/$order forward {} {} $stresses]]
    figure_near stress_$order $result stress_v 5.6 1e-6
    output_has worst_start_$order $result "*worst: $line\n*"
    figure_near amplitude_$order $result amplitude_pct 90.0 1e-6
}
output_has start_line [run_post burst $scratch/range_first]  "*start idle: xdut.xdrv.xmp1 vgs 5.100 V at [format %.1f [expr {($early + 3e-9) * 1e9}]] ns\n*"

# missing and broken runs
set text [slurp [file join $cases driver_cells.spice]]
file mkdir $scratch/empty
post_fails raw_missing [run_post burst $scratch/empty] "*no raw file*"
cut_file [make_run $scratch/cut forward]/burst.raw 100
post_fails raw_truncated [run_post burst $scratch/cut] "*truncated*"
make_run $scratch/no_foot forward \
    {time v(out) v(vhv) v(foot) v(xdut.xdrv.m1) v(xdut.xdrv.m2) v(xdut.xdrv.ng1) v(xdut.xdrv.ng2) v(xdut.xdrv.pg)}
post_fails foot_absent [run_post burst $scratch/no_foot] "*xdut.foot*not in the raw file*"
make_run $scratch/no_m2 forward \
    {time v(out) v(vhv) v(xdut.foot) v(xdut.xdrv.m1) v(xdut.xdrv.mid) v(xdut.xdrv.ng1) v(xdut.xdrv.ng2) v(xdut.xdrv.pg)}
post_fails device_node_absent [run_post burst $scratch/no_m2] "*xdut.xdrv.m2*not in the raw file*"
fails_without burst cells_missing [make_run $scratch/no_cells forward] cells.spice "*no netlist*"
make_run $scratch/no_devices forward {} [string map {g5v0d10v5 g5v0d16v0} $text]
post_fails devices_none [run_post burst $scratch/no_devices] "*no device*"
make_run $scratch/flat flat
post_fails pulses_missing [run_post burst $scratch/flat] "*no full rise*"
post_fails folder_unset [run_post burst ""] "*SIGNOFF_DIR*"

# a start that is missing or cut short, and a table that is missing or garbled
set missing [lindex $start_names 1]
file delete [make_run $scratch/no_start forward]/burst_$missing.raw
post_fails start_missing [run_post burst $scratch/no_start] "*no raw file*burst_$missing.raw*"
set folder [make_run $scratch/short_start forward]
set waves [dict create v(vhv) [list 0 12.6 $first_fall 12.6] v(xdut.xdrv.m1) [list 0 4.0 $first_fall 4.0]  v(xdut.xdrv.m2) [list 0 8.4 $first_fall 8.4] v(xdut.xdrv.ng1) [list 0 1.8 $first_fall 1.8]  v(xdut.xdrv.ng2) [list 0 5.8 $first_fall 5.8] v(xdut.xdrv.pg) [list 0 10.8 $first_fall 10.8]]
write_raw $folder/burst_idle.raw [list time {*}[dict keys $waves]] [sample_waves $waves]
post_fails start_short [run_post burst $folder] "*start idle ends at*before its first falling edge*"
set folder [make_run $scratch/no_table forward]
write_file $folder/run.sp [regsub {\.control\n.*\.endc\n} [slurp $folder/run.sp] {}]
post_fails table_missing [run_post burst $folder] "*no table of floating nodes*"
set folder [make_run $scratch/table_garbled forward]
write_file $folder/run.sp [regsub {(set floating = \(\s*\S+)} [slurp $folder/run.sp] {\1 extra}]
post_fails table_garbled [run_post burst $folder] "*five words a node*"

finish
