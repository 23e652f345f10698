source [file join [file dirname [info script]] harness.tcl]

set cards [deck_cards [file join $root benches dropout.sp]]
set stop [stop_time $cards]

# every node the post reads must be saved by the deck
set saved [saved_nodes $cards]
foreach node {xl.foot xh.foot vhv} {
    report deck_saves_$node [expr {$node in $saved}] "dropout.sp does not save $node"
}

# Both sides hold their stacks at 4 V a device from 200 ns. One side has the worst stress
# ({side kind volts time}, the vgs of MP1 or the vds of MN1), and each foot has one peak each
# way. A larger stress and input peak before the burst, at 2.8 us, must be left out.
proc make_run {folder order {rename {}} {cells {}}} {
    global stop
    file mkdir $folder
    set late [expr {$stop - 2e-9}]
    switch -- $order {
        l_worst {
            set stresses [list {l gate 5.3 3600e-9} [list h drain 4.9 $late]]
            set feet {l -0.4 3590e-9 1.1 3700e-9 h -0.2 3900e-9 1.6 4100e-9}
        }
        h_worst {
            set stresses [list [list l drain 4.8 $late] {h gate 5.2 3860e-9}]
            set feet {l -0.2 3590e-9 1.6 3700e-9 h -0.4 3900e-9 1.1 4100e-9}
        }
    }
    set waves [dict create v(vhv) [list 0 0 200e-9 12.6 $stop 12.6]]
    foreach {side low low_time high high_time} $feet {
        set foot [list 0 0 {*}[triangle 2800e-9 1e-9 -2.0] {*}[triangle $low_time 1e-9 $low] \
            {*}[triangle $high_time 1e-9 $high] $stop 0]
        dict set waves v(x$side.foot) [lsort -real -stride 2 -index 0 $foot]
    }
    foreach stress $stresses {
        lassign $stress side kind volts time
        set m1 [list 0 0 200e-9 4.0 {*}[triangle 2800e-9 1e-9 7.0 4.0]]
        set pg [list 0 0 200e-9 10.8]
        if {$kind eq "drain"} {
            lappend m1 {*}[triangle $time 1e-9 $volts 4.0]
        } else {
            lappend pg {*}[triangle $time 1e-9 [expr {12.6 - $volts}] 10.8]
        }
        lappend m1 $stop 4.0
        lappend pg $stop 10.8
        dict set waves v(x$side.xdrv.m1) [lsort -real -stride 2 -index 0 $m1]
        dict set waves v(x$side.xdrv.pg) [lsort -real -stride 2 -index 0 $pg]
        dict set waves v(x$side.xdrv.m2) [list 0 0 200e-9 8.4 $stop 8.4]
        dict set waves v(x$side.xdrv.ng1) [list 0 0 200e-9 1.8 $stop 1.8]
        dict set waves v(x$side.xdrv.ng2) [list 0 0 200e-9 5.8 $stop 5.8]
    }
    set names [list time {*}[dict keys $waves]]
    if {$rename ne ""} {
        lassign $rename from to
        set names [lmap name $names {expr {$name eq $from ? $to : $name}}]
    }
    write_raw [file join $folder dropout.raw] $names [sample_waves $waves] ascii
    write_netlist $folder dropout_run.sp [expr {$order eq "h_worst"}] $cells
    return $folder
}

set scratch [scratch_folder dropout]

# known answers, with the worst stress on side l and then on side h
foreach order {l_worst h_worst} volts {5.3 5.2} worst {"*worst l: xl.xdrv.xmp1 vgs at 3600.0 ns\n*" "*worst h: xh.xdrv.xmp1 vgs at 3860.0 ns\n*"} {
    set result [run_post dropout [make_run $scratch/$order $order]]
    figure_near stress_$order $result dropout_stress_v $volts 1e-6
    output_has worst_device_$order $result $worst
    figure_near input_low_$order $result dropout_in_min_v -0.4 1e-6
    figure_near input_high_$order $result dropout_in_max_v 1.6 1e-6
}

# missing and broken runs
broken_raw_cases dropout $scratch l_worst
make_run $scratch/no_foot l_worst {v(xh.foot) v(xh.fo)}
post_fails foot_absent [run_post dropout $scratch/no_foot] "*xh.foot*not in the raw file*"
make_run $scratch/no_m2 l_worst {v(xh.xdrv.m2) v(xh.xdrv.mid)}
post_fails device_node_absent [run_post dropout $scratch/no_m2] "*xh.xdrv.m2*not in the raw file*"
fails_without dropout cells_missing [make_run $scratch/no_cells l_worst] cells.spice "*no netlist*cells.spice*"
make_run $scratch/no_side l_worst
write_file $scratch/no_side/run.sp [regsub {\nxh [^\n]*} [slurp $scratch/no_side/run.sp] {}]
post_fails side_missing [run_post dropout $scratch/no_side] "*no instance xh*"
post_fails folder_unset [run_post dropout ""] "*SIGNOFF_DIR*"

finish
