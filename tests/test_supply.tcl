source [file join [file dirname [info script]] harness.tcl]

# the time vdd of side a leaves 0 comes from the deck
set cards [deck_cards [file join $root benches supply.sp]]
set vdd_on [commands $cards VDDA rise]
set stop [stop_time $cards]
if {[llength $vdd_on] != 1} {
    error "supply.sp no longer powers vdd of side a once"
}

# every node the post reads must be saved by the deck
set saved [saved_nodes $cards]
foreach node {outa xa.foot xb.foot} {
    report deck_saves_$node [expr {$node in $saved}] "supply.sp does not save $node"
}

# a wave that follows the supply of one side, scaled to level
proc follow {ramp level} {
    return [concat {*}[lmap {time value} $ramp {list $time [expr {$value * $level}]}]]
}

# a 1 ns notch to value, on top of the wave
proc notch {wave time value} {
    set before [expr {$time - 1e-9}]
    set after [expr {$time + 1e-9}]
    set corners [list $before [sample $wave $before] $time $value $after [sample $wave $after]]
    return [lsort -real -stride 2 -index 0 [list {*}$wave {*}$corners]]
}

# The stack of each side sits at 4 V a device once its vhv is up. Each side has one worst stress
# ({side kind volts time}, where kind is the vgs of MP1 or the vds of MN1) and one input extreme
# each way ({side low time high time}), some in the first and last nanoseconds where a window could
# clip.
proc make_run {folder order {rename {}} {cells {}}} {
    global stop vdd_on
    file mkdir $folder
    set late [expr {$stop - 2e-9}]
    set last [expr {$stop - 1e-9}]
    switch -- $order {
        a_worst {
            set stresses [list {a gate 5.1 3e-9} [list b drain 4.9 $late]]
            set feet [list a -0.4 3e-9 1.1 2000e-9 b -0.2 1500e-9 1.6 $last]
        }
        b_worst {
            set stresses [list [list a drain 4.8 $late] {b gate 5.2 3e-9}]
            set feet [list a -0.2 1500e-9 1.6 $last b -0.4 3e-9 1.1 2000e-9]
        }
    }
    set ramps [dict create \
        a [list 0 0 2000e-9 1 $stop 1] \
        b [list 0 0 1000e-9 0 3000e-9 1 $stop 1]]

    set waves [dict create]
    dict set waves v(outa) [list 0 0 2000e-9 0 $vdd_on 0.62 [expr {$vdd_on + 200e-9}] 0 $stop 0]
    dict set waves v(outb) [list 0 0 200e-9 3.0 $stop 3.0]
    foreach {side low low_time high high_time} $feet {
        set foot [list 0 0 {*}[triangle $low_time 1e-9 $low] {*}[triangle $high_time 1e-9 $high] $stop 0]
        dict set waves v(x$side.foot) [lsort -real -stride 2 -index 0 $foot]
    }
    foreach stress $stresses {
        lassign $stress side kind volts time
        set ramp [dict get $ramps $side]
        set supply [follow $ramp 12.6]
        set m1 [follow $ramp 4.0]
        set pg [follow $ramp 10.8]
        if {$kind eq "drain"} {
            set m1 [notch $m1 $time $volts]
        } else {
            set pg [notch $pg $time [expr {[sample $supply $time] - $volts}]]
        }
        dict set waves v(vhv$side) $supply
        dict set waves v(x$side.xdrv.m1) $m1
        dict set waves v(x$side.xdrv.m2) [follow $ramp 8.4]
        dict set waves v(x$side.xdrv.ng1) [follow $ramp 1.8]
        dict set waves v(x$side.xdrv.ng2) [follow $ramp 5.8]
        dict set waves v(x$side.xdrv.pg) $pg
    }
    set names [list time {*}[dict keys $waves]]
    if {$rename ne ""} {
        lassign $rename from to
        set names [lmap name $names {expr {$name eq $from ? $to : $name}}]
    }
    write_raw [file join $folder supply.raw] $names [sample_waves $waves] ascii

    write_netlist $folder supply_run.sp [expr {$order eq "b_worst"}] $cells
    return $folder
}

set scratch [scratch_folder supply]

# known answers, with the worst stress on side a and then on side b
set late [format %.1f [expr {($stop - 2e-9) * 1e9}]]
set lines [list \
    "*worst a: xa.xdrv.xmp1 vgs at 3.0 ns\nworst b: xb.xdrv.xmn1 vds at $late ns\n*" \
    "*worst a: xa.xdrv.xmn1 vds at $late ns\nworst b: xb.xdrv.xmp1 vgs at 3.0 ns\n*"]
foreach order {a_worst b_worst} volts {5.1 5.2} worst $lines {
    set result [run_post supply [make_run $scratch/$order $order]]
    figure_near stress_$order $result supply_stress_v $volts 1e-6
    output_has worst_devices_$order $result $worst
    figure_near input_high_$order $result supply_in_max_v 1.6 1e-6
    figure_near input_low_$order $result supply_in_min_v -0.4 1e-6
    figure_near out_float_$order $result supply_out_float_v 0.62 1e-6
}

# missing and broken runs
broken_raw_cases supply $scratch a_worst
make_run $scratch/no_out a_worst {v(outa) v(out)}
post_fails out_absent [run_post supply $scratch/no_out] "*outa*not in the raw file*"
make_run $scratch/no_foot a_worst {v(xb.foot) v(xb.fo)}
post_fails foot_absent [run_post supply $scratch/no_foot] "*xb.foot*not in the raw file*"
make_run $scratch/no_m2 a_worst {v(xb.xdrv.m2) v(xb.xdrv.mid)}
post_fails device_node_absent [run_post supply $scratch/no_m2] "*xb.xdrv.m2*not in the raw file*"
fails_without supply cells_missing [make_run $scratch/no_cells a_worst] cells.spice "*no netlist*cells.spice*"
fails_without supply run_missing [make_run $scratch/no_run a_worst] run.sp "*no netlist*run.sp*"
make_run $scratch/no_side a_worst
write_file $scratch/no_side/run.sp [regsub {\nxb [^\n]*} [slurp $scratch/no_side/run.sp] {}]
post_fails side_missing [run_post supply $scratch/no_side] "*no instance xb*"
set cells [string map {g5v0d10v5 g5v0d16v0} [slurp [file join $cases driver_cells.spice]]]
make_run $scratch/no_devices a_worst {} $cells
post_fails devices_none [run_post supply $scratch/no_devices] "*no device*"
post_fails folder_unset [run_post supply ""] "*SIGNOFF_DIR*"

finish
