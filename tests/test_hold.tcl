source [file join [file dirname [info script]] harness.tcl]

# the post reads the three instances of the deck
set cards [deck_cards [file join $root benches hold.sp]]
set stop [stop_time $cards]

# Each side holds its stack at an operating point, 4 V a device, with one device of one side
# further out: the vgs of MP1 ({side gate volts}) or the vds of MN1 ({side drain volts}).
proc make_run {folder order {rename {}} {cells {}}} {
    global stop
    file mkdir $folder
    switch -- $order {
        a_worst { set stresses {{a gate 6.7} {b drain 4.9} {c drain 4.6}} }
        b_worst { set stresses {{a drain 4.8} {b gate 5.3} {c drain 4.6}} }
        c_worst { set stresses {{a drain 4.8} {b drain 4.9} {c gate 5.6}} }
    }
    set waves [dict create]
    set steps {}
    for {set step 0} {$step <= 40} {incr step} {
        lappend steps $step
    }
    foreach stress $stresses {
        lassign $stress side kind volts
        set m1 [expr {$kind eq "drain" ? $volts : 4.0}]
        set pg [expr {$kind eq "gate" ? 12.6 - $volts : 10.8}]
        foreach {node value} [list vhv 12.6 x$side.xdrv.m1 $m1 x$side.xdrv.m2 8.4 \
                x$side.xdrv.ng1 1.8 x$side.xdrv.ng2 5.8 x$side.xdrv.pg $pg] {
            dict set waves v($node) [concat {*}[lmap step [lrange $steps 0 end] {list [expr {$step * $stop / 40.0}] $value}]]
        }
    }
    set names [list time {*}[dict keys $waves]]
    if {$rename ne ""} {
        lassign $rename from to
        set names [lmap name $names {expr {$name eq $from ? $to : $name}}]
    }
    write_raw [file join $folder hold.raw] $names [sample_waves $waves] ascii
    write_netlist $folder hold_run.sp [expr {$order eq "b_worst"}] $cells
    return $folder
}

set scratch [scratch_folder hold]

# known answers, with the worst device on side a and then on side b
# and the held states (a and c) with the worst on a and then on c
foreach order {a_worst b_worst c_worst} volts {6.7 5.3 4.9} held {6.7 4.8 5.6}  worst {"*worst a: xa.xdrv.xmp1 vgs 6.700 V\n*" "*worst b: xb.xdrv.xmp1 vgs 5.300 V\n*" "*worst c: xc.xdrv.xmp1 vgs 5.600 V\n*"} {
    set result [run_post hold [make_run $scratch/$order $order]]
    figure_near stress_$order $result hold_stress_v $volts 1e-6
    figure_near held_$order $result held_stress_v $held 1e-6
    output_has worst_device_$order $result $worst
}

# The capacitor holds 8.4 V less the drain of MN1, and the drift device (driven at 1.8 V) that drain,
# so the side without the drain stress sets the first and the other side the second. The low-voltage
# device's gate sits on the pfet gate, lowest on the side with the gate stress.
foreach order {a_worst b_worst} capacitor {xa xb} drift {{xb 4.9} {xa 4.8}} core {xb xa} {
    set result [run_post hold [make_run $scratch/$order $order]]
    lassign $drift side volts
    figure_near capacitor_stress_$order $result capacitor_stress 0.88 1e-6
    output_has capacitor_named_$order $result "*worst capacitor: $capacitor.xdrv.xc1 across 4.400 V*"
    figure_near drift_stress_$order $result drift_stress [expr {$volts / 11}] 1e-6
    output_has drift_named_$order $result "*worst drift: $side.xdrv.xmd1 vds_on [format %.3f $volts] V*"
    figure_near core_stress_$order $result core_stress [expr {10.8 / 1.95}] 1e-5
    output_has core_named_$order $result "*worst core: $core.xdrv.xmf1 vgs 10.800 V*"
}

# missing and broken runs
broken_raw_cases hold $scratch a_worst
make_run $scratch/no_m1 a_worst {v(xb.xdrv.m1) v(xb.xdrv.mid)}
post_fails device_node_absent [run_post hold $scratch/no_m1] "*xb.xdrv.m1*not in the raw file*"
fails_without hold cells_missing [make_run $scratch/no_cells a_worst] cells.spice "*no netlist*cells.spice*"
make_run $scratch/no_side a_worst
write_file $scratch/no_side/run.sp [regsub {\nxb [^\n]*} [slurp $scratch/no_side/run.sp] {}]
post_fails side_missing [run_post hold $scratch/no_side] "*no instance xb*"
make_run $scratch/no_held c_worst
write_file $scratch/no_held/run.sp [regsub {\nxc [^\n]*} [slurp $scratch/no_held/run.sp] {}]
post_fails held_side_missing [run_post hold $scratch/no_held] "*no instance xc*"
make_run $scratch/no_gate c_worst {v(xc.xdrv.pg) v(xc.xdrv.gate)}
post_fails held_node_absent [run_post hold $scratch/no_gate] "*xc.xdrv.pg*not in the raw file*"
post_fails folder_unset [run_post hold ""] "*SIGNOFF_DIR*"

finish
