source [file join [file dirname [info script]] harness.tcl]

# two-pole loop T = A0 / ((1 + s/w1) (1 + s/w2)) with its first pole at 100 kHz, A0 = gm1 R1 gm2 R,
# sized for a given margin at a given unity-gain frequency
set pi [expr {acos(-1)}]
set gm1 1e-3
set r1 10e3
set gm2 10e-3
proc output_pole {margin unity} {
    global pi gm1 r1 gm2
    set first 100e3
    set lag [expr {180.0 - $margin - atan($unity / $first) * 180 / $pi}]
    set second [expr {$unity / tan($lag * $pi / 180)}]
    set gain [expr {hypot(1, $unity / $first) * hypot(1, $unity / $second)}]
    set resistance [expr {$gain / ($gm1 * $r1 * $gm2)}]
    return [list $resistance [expr {1 / (2 * $pi * $second * $resistance)}]]
}

# 40 degrees at 10 MHz with the range branch off, 70 degrees at 5 MHz with it on
lassign [output_pole 40 10e6] r_tight c_tight
lassign [output_pole 70 5e6] r_ample c_ample
set r_branch [expr {1 / (1 / $r_ample - 1 / $r_tight)}]
set c_branch [expr {$c_ample - $c_tight}]

# A third of the output conductance and half the capacitance sit on the amplifier side of the cut,
# so the probe sees loading on both sides and a sign error in the two-injection formula shows.
set r_drain [expr {6 * $r_tight}]
set c_drain [expr {$c_tight / 4}]
set r_load [expr {1 / (1 / $r_tight - 2 / $r_drain)}]
set c_load [expr {$c_tight / 2}]

# ample is the range (high or low) with the 70 degree margin
proc write_run {folder ample {drain VOUT}} {
    global cases pi gm1 r1 gm2 r_drain c_drain r_load c_load r_branch c_branch
    file mkdir $folder
    file copy -force [file join $cases stability_run.sp] [file join $folder run.sp]

    # the branch is bootstrapped off when EXTRA follows VOUT
    if {$ample eq "high"} {
        set follow "V(RANGE_LOW) / V(VDD)"
    } else {
        set follow "(1 - V(RANGE_LOW) / V(VDD))"
    }
    set channel [open [file join $folder cells.spice] w]
    puts $channel "* preamplifier stand-in built from ideal elements

.subckt drain_half D G S
Gout S D G S [expr {$gm2 / 2}]
Rdrain D S $r_drain
Cdrain D S $c_drain
.ends drain_half

.subckt preamp IN VOUT RST RANGE_LOW IBP VDD VSS
Gin A VSS VOUT VSS $gm1
R1 A VSS $r1
C1 A VSS [expr {1 / (2 * $pi * 100e3 * $r1)}]
XMPC $drain A VSS drain_half
XMNC VOUT A VSS drain_half
Rload VOUT VSS $r_load
Cload VOUT VSS $c_load
Bfollow EXTRA VSS V = V(VOUT) * $follow
Rbranch VOUT EXTRA $r_branch
Cbranch VOUT EXTRA $c_branch
Rin IN VSS 1meg
Rrst RST VSS 1meg
.ends preamp"
    close $channel

    foreach name {receive_nodeset.spice receive_low_nodeset.spice} {
        set channel [open [file join $folder $name] w]
        puts $channel ".nodeset v(vout) = 0"
        close $channel
    }
}

# ngspice stand-in that prints a canned log
proc write_stub {folder text {code 0}} {
    file mkdir $folder
    set path [file join $folder ngspice]
    set channel [open $path w]
    puts $channel "#!/usr/bin/env tclsh"
    puts $channel [list puts $text]
    puts $channel [list exit $code]
    close $channel
    file attributes $path -permissions 0755
    return $folder
}

set scratch [scratch_folder stability]

# known margins, with each range taking 40 and then 70 degrees
write_run $scratch/low_ample low
set result [run_post stability $scratch/low_ample]
figure_near margin_high_40 $result pm_high_deg 40.0 0.25
figure_near margin_low_70 $result pm_low_deg 70.0 0.25
figure_near unity_high_10 $result unity_high_mhz 10.0 0.1
figure_near unity_low_5 $result unity_low_mhz 5.0 0.05
write_run $scratch/high_ample high
set result [run_post stability $scratch/high_ample]
figure_near margin_high_70 $result pm_high_deg 70.0 0.25
figure_near margin_low_40 $result pm_low_deg 40.0 0.25
figure_near unity_high_5 $result unity_high_mhz 5.0 0.05
figure_near unity_low_10 $result unity_low_mhz 10.0 0.1

# missing and broken run folders
write_run $scratch/no_cells low
file delete $scratch/no_cells/cells.spice
post_fails cells_missing [run_post stability $scratch/no_cells] "*cannot read*cells.spice*"
write_run $scratch/no_run low
file delete $scratch/no_run/run.sp
post_fails run_missing [run_post stability $scratch/no_run] "*cannot read*run.sp*"
write_run $scratch/one_drain low Y
post_fails one_drain [run_post stability $scratch/one_drain] "*found 1 of the two*"
write_run $scratch/no_nodeset low
file delete $scratch/no_nodeset/receive_nodeset.spice
post_fails nodeset_missing [run_post stability $scratch/no_nodeset] "*no operating point*range 0*"
write_run $scratch/no_low_nodeset low
file delete $scratch/no_low_nodeset/receive_low_nodeset.spice
post_fails low_nodeset_missing [run_post stability $scratch/no_low_nodeset] "*no operating point*range 1*"

# a loop that never reaches unity gain leaves ngspice without a margin
write_run $scratch/no_unity low
set text [slurp $scratch/no_unity/cells.spice]
write_file $scratch/no_unity/cells.spice [regsub {(\nGin A VSS VOUT VSS )\S+} $text {\11e-9}]
post_fails no_unity [run_post stability $scratch/no_unity] "*no loop gain for range 0*"

# garbled ngspice logs
write_run $scratch/garbled low
set garbled [write_stub $scratch/stub_garbled "loop 0 margin 6l.8 unity 8.4\nloop 1 margin 64.0 unity 18.3"]
post_fails margin_garbled [run_post stability $scratch/garbled $garbled] "*stability: range 0:*not a number*"
set nan [write_stub $scratch/stub_nan "loop 0 margin 61.8 unity 8.4\nloop 1 margin nan unity 18.3"]
post_fails margin_nan [run_post stability $scratch/garbled $nan] "*stability:*range 1*"
set unity [write_stub $scratch/stub_unity "loop 0 margin 61.8 unity 8.4\nloop 1 margin 64.0 unity 1S.3"]
post_fails unity_garbled [run_post stability $scratch/garbled $unity] "*stability:*range 1*"
set one [write_stub $scratch/stub_one "loop 0 margin 61.8 unity 8.4"]
post_fails margin_one_range [run_post stability $scratch/garbled $one] "*no loop gain for range 1*"
set crash [write_stub $scratch/stub_crash "Error: no such vector v(vout)" 1]
post_fails ngspice_error [run_post stability $scratch/garbled $crash] "*ngspice failed*"

finish
