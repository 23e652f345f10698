source [file join [file dirname [info script]] harness.tcl]

set pi [expr {acos(-1)}]
set frequency 2.6e6
set echo_start 8e-6
set echo_cycles 12
set echo_ramp 2

proc envelope {t} {
    global frequency echo_start echo_cycles echo_ramp pi
    set x [expr {($t - $echo_start) * $frequency}]
    if {$x < 0 || $x >= $echo_cycles} {
        return 0.0
    }
    if {$x < $echo_ramp} {
        return [expr {0.5 * (1 - cos($pi * $x / $echo_ramp))}]
    }
    if {$x > $echo_cycles - $echo_ramp} {
        return [expr {0.5 * (1 - cos($pi * ($echo_cycles - $x) / $echo_ramp))}]
    }
    return 1.0
}

# burst of four pulses, receive from 4.6 us, echo of 0.1 V per uA (100 dBohm),
# and an output that decays to 20 mV above its quiescent 0.5 V 2 us into receive
# The driver stand-in holds 4.4 V on its capacitor, 4 V on its drift device (driven at 1.8 V) and
# 10.8 V on the gate of its low-voltage device, with 6.2 V across the capacitor at 5 us.
proc make_run {folder heights {names {time v(out) v(vout) v(rx) v(vdd) v(vhv) v(echo)
        v(xdut.xdrv.m1) v(xdut.xdrv.m2) v(xdut.xdrv.ng1) v(xdut.xdrv.pg)}}} {
    global frequency echo_start pi
    file mkdir $folder
    write_netlist $folder driver_run.sp 0
    set rows {}
    for {set i 0} {$i <= 15000} {incr i} {
        set t [expr {$i * 1e-9}]
        set out 0.0
        foreach start {2.7e-6 3.1e-6 3.5e-6 3.9e-6} height $heights {
            if {$t >= $start && $t <= $start + 200e-9} {
                set rise [expr {min(1.0, ($t - $start) / 20e-9, ($start + 200e-9 - $t) / 20e-9)}]
                set out [expr {$height * $rise}]
            }
        }
        set rx [expr {$t < 4.6e-6 ? 0.0 : 1.8}]
        set wave [expr {[envelope $t] * sin(2 * $pi * $frequency * ($t - $echo_start))}]
        set phase [expr {[envelope $t] * sin(2 * $pi * $frequency * ($t - $echo_start) - 0.6)}]
        set vout 0.5
        if {$t >= 4.6e-6} {
            set vout [expr {0.5 + 0.2 * exp(-($t - 4.6e-6) / (2e-6 / log(10))) + 0.1 * $phase}]
        }
        set m1 [expr {$i == 5000 ? 2.2 : 4.0}]
        lappend rows [list $t $out $vout $rx 1.8 12.0 $wave $m1 8.4 1.8 10.8]
    }
    write_raw [file join $folder channel.raw] $names $rows
    return $folder
}

set scratch [scratch_folder channel]

# known answers, with the low pulse second and then last
make_run $scratch/good {12 11.5 11.3 12}
set good [run_post channel $scratch/good]
figure_near pulses_short_third $good pulses 3 0
figure_near echo_known $good echo_dbohm 100.0 0.05
figure_near recovery_known $good recovery_mv 20.0 0.2
figure_near blind_known $good blind_us [expr {2 * log(4) / log(10)}] 0.01
figure_near capacitor_known $good capacitor_stress 1.24 1e-9
figure_near drift_known $good drift_stress [expr {4.0 / 11}] 1e-5
figure_near core_known $good core_stress [expr {10.8 / 1.95}] 1e-5
output_has capacitor_named $good "*worst capacitor: xdut.xdrv.xc1 across 6.200 V at 5000.0 ns*"
make_run $scratch/last {12 12 11.5 11.3}
figure_near pulses_short_last [run_post channel $scratch/last] pulses 3 0
make_run $scratch/full {12 11.45 12 12}
figure_near pulses_full [run_post channel $scratch/full] pulses 4 0

# missing and garbled runs
file mkdir $scratch/empty
post_fails raw_missing [run_post channel $scratch/empty] "*no raw file*"
make_run $scratch/no_vout {12 12 12 12} {time v(out) v(vo) v(rx) v(vdd) v(vhv) v(echo)
    v(xdut.xdrv.m1) v(xdut.xdrv.m2) v(xdut.xdrv.ng1) v(xdut.xdrv.pg)}
post_fails node_absent [run_post channel $scratch/no_vout] "*vout*not in the raw file*"
make_run $scratch/no_rx {12 12 12 12} {time v(out) v(vout) v(rxb) v(vdd) v(vhv) v(echo)
    v(xdut.xdrv.m1) v(xdut.xdrv.m2) v(xdut.xdrv.ng1) v(xdut.xdrv.pg)}
post_fails rx_absent [run_post channel $scratch/no_rx] "*rx*not in the raw file*"
make_run $scratch/no_m2 {12 12 12 12} {time v(out) v(vout) v(rx) v(vdd) v(vhv) v(echo)
    v(xdut.xdrv.m1) v(xdut.xdrv.mid) v(xdut.xdrv.ng1) v(xdut.xdrv.pg)}
post_fails capacitor_node_absent [run_post channel $scratch/no_m2] "*xdut.xdrv.m2*not in the raw file*"
fails_without channel cells_missing [make_run $scratch/no_cells {12 12 12 12}] cells.spice "*no netlist*"

finish
