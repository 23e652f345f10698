source [file join [file dirname [info script]] harness.tcl]

# command times come from the deck, so a post that drifts from its deck fails here
set cards [deck_cards [file join $root benches conflict.sp]]
set high_ups [commands $cards Vtx_high rise]
set high_downs [commands $cards Vtx_high fall]
set low_ups [commands $cards Vtx_low rise]
set receive [commands $cards Vrx rise]
set stop [stop_time $cards]
if {[llength $high_ups] != 4 || [llength $high_downs] != 4 || [llength $low_ups] != 2 || [llength $receive] != 1} {
    error "conflict.sp no longer has four high commands, two low commands and one rx"
}
set start [lindex $high_ups 0]
set reset [lindex $high_downs 1]
if {[lindex $low_ups 1] != $reset} {
    error "conflict.sp no longer resets with both inputs at once"
}
set both_windows [list [lindex $low_ups 0] [lindex $high_downs 0] [lindex $high_ups 2] [lindex $high_downs 2]]
set rises [lrange $high_ups 0 1]
set falls [list [lindex $low_ups 0] $reset]

set pmos_current {i(@m.xdut.xdrv.xmp1.msky130_fd_pr__pfet_g5v0d10v5[id])}
set nmos_current {i(@m.xdut.xdrv.xmn1.msky130_fd_pr__nfet_g5v0d10v5[id])}

# every node the post reads must be saved by the deck
set saved [saved_nodes $cards]
foreach node [list out vhv i(vhv) xdut.h1 xdut.g1 xdut.foot $pmos_current $nmos_current] {
    report deck_saves_$node [expr {$node in $saved}] "conflict.sp does not save $node"
}

# Each order sets the out levels at the ends of the two windows with both inputs asserted, the
# supply current peaks at the start and end of each of them, the worst vgs on MP1 and vds on MN1,
# and the non-overlap gaps of the two rises and then the two falls.
set orders [dict create \
    forward {ends {0.35 0.8} peaks {0.020 0.030 0.045 0.025} gate {-99e-9 5.1} drain 4.9 gaps {3.0 1.5 4.0 2.5}
        inputs {-50e-9 -0.9 50e-9 -0.3 100e-9 1.2 150e-9 -0.45 200e-9 1.7}} \
    reverse {ends {0.8 0.35} peaks {0.025 0.045 0.030 0.020} gate {888e-9 4.8} drain 5.2 gaps {2.5 4.0 1.5 3.0}
        inputs {-50e-9 2.5 50e-9 -0.45 100e-9 1.7 150e-9 -0.3 200e-9 1.2}}]

# Switching of the input devices, with 2 V of vsg on MP1 and 1 V of vgs on MN1 at 0.1 mA and a
# bounce of the outgoing gate 10 ns ahead of each edge. foot_step lifts the foot (the source of
# MN1) at the first fall and the second rise, and weak_level caps the MP1 current of the second rise.
proc drive_waves {gaps foot_step weak_level bounce} {
    global rises falls stop pmos_current nmos_current
    set g1 {0 0 200e-9 5.0}
    set h1 {0 0 200e-9 12.6}
    set foot {0 0}
    set pmos {0 0}
    set nmos {0 0 200e-9 2e-3}
    lassign $gaps first_rise second_rise first_fall second_fall

    foreach rise $rises rise_gap [list $first_rise $second_rise] rise_step [list 0.0 $foot_step] \
        fall $falls fall_gap [list $first_fall $second_fall] fall_step [list $foot_step 0.0] \
        level [list -2e-3 $weak_level] {
        set off [expr {$rise + 5e-9}]
        set on [expr {$off + $rise_gap * 1e-9}]
        lappend foot [expr {$off - 10e-9}] 0 [expr {$off - 8e-9}] $rise_step \
            [expr {$off + 5e-9}] $rise_step [expr {$off + 7e-9}] 0
        if {$bounce} {
            lappend g1 [expr {$off - 12e-9}] 5.0 [expr {$off - 11e-9}] 0.5 [expr {$off - 10e-9}] 5.0
        }
        lappend g1 [expr {$off - 4e-9}] 5.0 [expr {$off - 2e-9}] [expr {$rise_step + 2.0}] \
            [expr {$off + 2e-9}] $rise_step [expr {$off + 5e-9}] $rise_step [expr {$off + 7e-9}] 0
        lappend nmos [expr {$off - 2e-9}] 2e-3 [expr {$off + 2e-9}] 0
        lappend h1 [expr {$on - 2e-9}] 12.6 [expr {$on + 2e-9}] 8.6 [expr {$on + 3e-9}] 7.6
        lappend pmos [expr {$on - 1e-9}] 0 [expr {$on + 1e-9}] [expr {$level / 10}] [expr {$on + 2e-9}] $level

        set off [expr {$fall + 5e-9}]
        set on [expr {$off + $fall_gap * 1e-9}]
        if {$bounce} {
            lappend h1 [expr {$off - 12e-9}] 7.6 [expr {$off - 11e-9}] 11.6 [expr {$off - 10e-9}] 7.6
        }
        lappend h1 [expr {$off - 3e-9}] 7.6 [expr {$off - 2e-9}] 8.6 [expr {$off + 2e-9}] 12.6
        lappend pmos [expr {$off - 2e-9}] $level [expr {$off + 1e-9}] 0
        lappend foot [expr {$on - 10e-9}] 0 [expr {$on - 8e-9}] $fall_step \
            [expr {$on + 5e-9}] $fall_step [expr {$on + 7e-9}] 0
        lappend g1 [expr {$on - 2e-9}] $fall_step [expr {$on + 2e-9}] [expr {$fall_step + 2.0}] \
            [expr {$on + 4e-9}] 5.0
        lappend nmos [expr {$on - 1e-9}] 0 [expr {$on + 1e-9}] 0.2e-3 [expr {$on + 2e-9}] 2e-3
    }

    set waves [dict create]
    foreach {name wave} [list v(xdut.g1) $g1 v(xdut.h1) $h1 v(xdut.foot) $foot \
        $pmos_current $pmos $nmos_current $nmos] {
        lappend wave $stop [lindex $wave end]
        dict set waves $name [lsort -real -stride 2 -index 0 $wave]
    }
    return $waves
}

# The output rises in 10 ns (8 ns at 10-90%) 3 ns after each high command and is pulled down in
# each window with both inputs asserted. The reset fall takes 25 ns, so 20 ns at 10-90%, and the
# earlier fall leaves a slow tail through 10%, so a fall measured from the wrong command is long.
# Options: rename {from to}, cells, flat (no reset fall), gaps, foot_step, weak_level and bounce.
proc make_run {folder order args} {
    global start reset stop both_windows high_ups orders
    dict with orders $order {}
    set options [dict merge [list rename {} cells {} flat 0 gaps $gaps foot_step 0.0 \
        weak_level -2e-3 bounce 1] $args]
    file mkdir $folder
    lassign $both_windows high_from high_until low_from low_until
    lassign $ends high_end low_end

    set out [list 0 0 [expr {$start + 3e-9}] 0 [expr {$start + 13e-9}] 12.6 \
        [expr {$high_from + 3e-9}] 12.6 [expr {$high_from + 18e-9}] 2.0 $high_until $high_end \
        [expr {$high_until + 5e-9}] 0]
    set up [lindex $high_ups 1]
    if {[dict get $options flat]} {
        lappend out $stop 0
    } else {
        lappend out [expr {$up + 3e-9}] 0 [expr {$up + 13e-9}] 12.6 \
            [expr {$reset + 3e-9}] 12.6 [expr {$reset + 28e-9}] 0 \
            [expr {$low_from + 3e-9}] 0 $low_until $low_end [expr {$low_until + 5e-9}] 0 $stop 0
    }

    # supply current with its peaks 1 ns inside the windows, larger ones 1 ns outside and at the
    # first edge, and a positive spike inside that only a sign error would pick
    set current [list 0 0]
    lappend current {*}[triangle [expr {$start + 5e-9}] 0.5e-9 -0.2]
    foreach {from until} $both_windows {first last} $peaks {
        lappend current {*}[triangle [expr {$from - 1e-9}] 0.5e-9 -0.1]
        lappend current {*}[triangle [expr {$from + 1e-9}] 0.5e-9 [expr {-$first}]]
        lappend current {*}[triangle [expr {$from + 60e-9}] 0.5e-9 0.3]
        lappend current {*}[triangle [expr {$until - 1e-9}] 0.5e-9 [expr {-$last}]]
        lappend current {*}[triangle [expr {$until + 1e-9}] 0.5e-9 -0.1]
    }
    lappend current $stop 0
    set current [lsort -real -stride 2 -index 0 $current]

    # 4 V for each device of the stack, with 7 V of vds on MN1 before the window, a vgs dip on MP1
    # at the given time from the first command and a vds peak on MN1 at the end
    lassign $gate gate_time worst_gate
    set m1 [list 0 0 200e-9 4.0]
    lappend m1 {*}[triangle [expr {$start - 200e-9}] 50e-9 7.0 4.0]
    lappend m1 {*}[triangle [expr {$stop - 2e-9}] 1e-9 $drain 4.0]
    lappend m1 $stop 4.0
    set pg [list 0 0 200e-9 10.8]
    lappend pg {*}[triangle [expr {$start + $gate_time}] 1e-9 [expr {12.6 - $worst_gate}] 10.8]
    lappend pg $stop 10.8

    set waves [dict create v(out) $out v(vhv) [list 0 0 200e-9 12.6 $stop 12.6] i(vhv) $current \
        v(xdut.xdrv.m1) $m1 v(xdut.xdrv.m2) [list 0 0 200e-9 8.4 $stop 8.4] \
        v(xdut.xdrv.ng1) [list 0 0 200e-9 1.8 $stop 1.8] v(xdut.xdrv.ng2) [list 0 0 200e-9 5.8 $stop 5.8] \
        v(xdut.xdrv.pg) $pg]
    set drive [drive_waves {*}[lmap key {gaps foot_step weak_level bounce} {dict get $options $key}]]
    set waves [dict merge $waves $drive]

    # input peaks after rx rises, and a larger one just before that the figures must leave out
    global receive
    set foot [lrange [dict get $waves v(xdut.foot)] 0 end-2]
    foreach {offset value} $inputs {
        lappend foot {*}[triangle [expr {$receive + $offset}] 1e-9 $value]
    }
    lappend foot $stop 0
    dict set waves v(xdut.foot) [lsort -real -stride 2 -index 0 $foot]
    set names [list time {*}[dict keys $waves]]
    lassign [dict get $options rename] from to
    set names [lmap name $names {expr {$name eq $from ? $to : $name}}]
    write_raw [file join $folder conflict.raw] $names [sample_waves $waves] ascii

    write_netlist $folder driver_run.sp [expr {$order eq "reverse"}] [dict get $options cells]
    return $folder
}

set scratch [scratch_folder conflict]

# known answers, in both orders
set worst [dict create \
    forward "xdut.xdrv.xmp1 vgs at [format %.1f [expr {($start - 99e-9) * 1e9}]] ns" \
    reverse "xdut.xdrv.xmn1 vds at [format %.1f [expr {($stop - 2e-9) * 1e9}]] ns"]
foreach order {forward reverse} volts {5.1 5.2} {
    set result [run_post conflict [make_run $scratch/$order $order]]
    lassign [dict get $orders $order ends] high_end low_end
    set gaps [lmap gap [dict get $orders $order gaps] {format %.2f $gap}]
    figure_near stress_$order $result conflict_stress_v $volts 1e-6
    output_has worst_device_$order $result "*worst: [dict get $worst $order]\n*"
    figure_near both_from_high_$order $result conflict_both_from_high_v $high_end 1e-6
    figure_near both_from_low_$order $result conflict_both_from_low_v $low_end 1e-6
    figure_near reset_fall_$order $result conflict_reset_fall_ns 20.0 1e-3
    figure_near supply_peak_$order $result conflict_supply_ma 45.0 1e-6
    output_has gaps_$order $result "*non-overlap ns, rises then falls: $gaps\n*"
    figure_near nonoverlap_$order $result nonoverlap_ns 1.5 1e-6
    figure_near nonoverlap_max_$order $result nonoverlap_max_ns 4.0 1e-6
    figure_near input_low_$order $result conflict_in_min_v -0.45 1e-6
    figure_near input_high_$order $result conflict_in_max_v 1.7 1e-6
}

# The foot steps to 0.5 V where MN1 turns on at the first fall and while g1 falls at the second
# rise. The gate drive is vgs, so no gap may change.
set result [run_post conflict [make_run $scratch/foot forward foot_step 0.5]]
output_has gaps_foot $result "*non-overlap ns, rises then falls: 3.00 1.50 4.00 2.50\n*"
figure_near nonoverlap_foot $result nonoverlap_ns 1.5 1e-6

# missing and broken runs
broken_raw_cases conflict $scratch forward
make_run $scratch/no_out forward rename {v(out) v(outa)}
post_fails out_absent [run_post conflict $scratch/no_out] "*'out'*not in the raw file*"
make_run $scratch/no_current forward rename {i(vhv) i(vdd)}
post_fails current_absent [run_post conflict $scratch/no_current] "*i(vhv)*not in the raw file*"
make_run $scratch/no_m2 forward rename {v(xdut.xdrv.m2) v(xdut.xdrv.mid)}
post_fails device_node_absent [run_post conflict $scratch/no_m2] "*xdut.xdrv.m2*not in the raw file*"
make_run $scratch/no_pmos forward rename [list $pmos_current [string map {xmp1 xmp2} $pmos_current]]
post_fails pmos_current_absent [run_post conflict $scratch/no_pmos] "*xmp1*not in the raw file*"
make_run $scratch/no_h1 forward rename {v(xdut.h1) v(xdut.h2)}
post_fails h1_absent [run_post conflict $scratch/no_h1] "*xdut.h1*not in the raw file*"
fails_without conflict cells_missing [make_run $scratch/no_cells forward] cells.spice "*no netlist*cells.spice*"
fails_without conflict run_missing [make_run $scratch/no_run forward] run.sp "*no netlist*run.sp*"
set cells [string map {g5v0d10v5 g5v0d16v0} [slurp [file join $cases driver_cells.spice]]]
make_run $scratch/no_devices forward cells $cells
post_fails devices_none [run_post conflict $scratch/no_devices] "*no device*"
make_run $scratch/flat forward flat 1
post_fails reset_no_fall [run_post conflict $scratch/flat] "*no full fall*"
post_fails folder_unset [run_post conflict ""] "*SIGNOFF_DIR*"

# input devices that never turn on or that overlap, without and then with a gate bounce ahead
make_run $scratch/weak forward weak_level -0.08e-3
post_fails pmos_weak [run_post conflict $scratch/weak] "*no turn-on within*"
foreach bounce {0 1} suffix {"" _bounce} {
    make_run $scratch/rise_overlap$suffix forward gaps {3.0 -1.0 4.0 2.5} bounce $bounce
    post_fails rise_overlap$suffix [run_post conflict $scratch/rise_overlap$suffix] "*nmos side is still on when the pmos side turns on*"
    make_run $scratch/fall_overlap$suffix forward gaps {3.0 1.5 4.0 -1.0} bounce $bounce
    post_fails fall_overlap$suffix [run_post conflict $scratch/fall_overlap$suffix] "*pmos side is still on when the nmos side turns on*"
}

finish
