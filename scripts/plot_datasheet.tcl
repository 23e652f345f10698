source [file join [file dirname [info script]] measure.tcl]

proc fail {message} {
    puts stderr "plot_datasheet: $message"
    exit 1
}

# two columns of numbers, frequency first
proc read_curve {path} {
    if {[catch {open $path} channel]} {
        fail "cannot read $path"
    }
    set points {}
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 || ![string is double -strict [lindex $fields 0]]
                || ![string is double -strict [lindex $fields 1]]} {
            close $channel
            fail "$path: cannot read \"$line\""
        }
        lappend points $fields
    }
    close $channel
    if {[llength $points] < 2} {
        fail "$path holds no curve"
    }
    return $points
}

proc write_data {path rows} {
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

proc gnuplot {script} {
    if {[catch {exec gnuplot << $script} message]} {
        fail "gnuplot: $message"
    }
}

if {$argc != 2} {
    puts stderr "usage: tclsh scripts/plot_datasheet.tcl RUN_FOLDER PLOT_FOLDER"
    exit 2
}
lassign $argv run plots
if {[auto_execok gnuplot] eq ""} {
    fail "gnuplot is not installed"
}
set corners {tt ss_hot ss_cold ff_cold}
set colours {#1f4e9a #b0402a #2a8a3a #8a5a00}
set work [file join [file normalize $plots] .plot_data]
file mkdir $work

set style {
set terminal pngcairo size 900,560 font "sans,11"
set grid
set key bottom left
}

# transimpedance against frequency, both ranges, every corner
set lines {}
foreach corner $corners colour $colours {
    set folder [file join $run spec ac $corner]
    foreach range {high_true low} label {high low} dash {1 2} {
        set data [file join $work zt_${range}_$corner.dat]
        write_data $data [read_curve [file join $folder zt_$range.txt]]
        lappend lines "\"$data\" using (\$1/1e6):2 with lines linecolor rgb \"$colour\" dashtype $dash title \"$label, [string map {_ " "} $corner]\""
    }
}
gnuplot "$style
set output \"[file join $plots transimpedance.png]\"
set logscale x
set xrange \[0.1:50\]
set yrange \[60:106\]
set xlabel \"frequency (MHz)\"
set ylabel \"transimpedance (dBohm)\"
plot [join $lines {, }]
"

# input-referred noise against frequency, high range
set lines {}
foreach corner $corners colour $colours {
    set data [file join $work noise_$corner.dat]
    write_data $data [read_curve [file join $run spec noise $corner noise_spectrum.txt]]
    lappend lines "\"$data\" using (\$1/1e6):2 with linespoints linecolor rgb \"$colour\" title \"high range, [string map {_ " "} $corner]\""
}
# the model's spectra at tt, both ranges, from the model bench of the same run
foreach range {high low} dash {2 4} {
    set data [file join $work model_noise_$range.dat]
    write_data $data [read_curve [file join $run spec model tt noise_spectrum_$range.txt]]
    lappend lines "\"$data\" using (\$1/1e6):2 with lines linecolor rgb \"#606060\" dashtype $dash title \"model, $range range, tt\""
}
gnuplot "$style
set output \"[file join $plots noise.png]\"
set logscale xy
set xrange \[0.1:20\]
set key top left
set xlabel \"frequency (MHz)\"
set ylabel \"input noise (fA/rtHz)\"
plot [join $lines {, }]
"

# whole channel at typical: the burst at OUT, the switch to receive and the echo at VOUT
set waves [measure::read_raw [file join $run spec channel tt channel.raw]]
set time [dict get $waves time]
set out [measure::wave $waves out]
set vout [measure::wave $waves vout]
set rx [measure::wave $waves rx]
set vdd [measure::wave $waves vdd]
set half [expr {[lindex $vdd end] / 2.0}]
set receive [lindex [measure::crossings $time $rx $half rise] 0]
set burst [lindex [measure::crossings $time $out [expr {[lindex [measure::wave $waves vhv] end] / 2.0}] rise] 0]
if {$receive eq "" || $burst eq ""} {
    fail "the channel run shows no burst or no switch to receive"
}

set rows {}
set next 0.0
foreach t $time a $out b $vout {
    if {$t >= $next} {
        lappend rows [list [expr {$t * 1e6}] $a $b]
        set next [expr {$t + 2e-9}]
    }
}
set data [file join $work channel.dat]
write_data $data $rows
set start [expr {$burst * 1e6 - 0.2}]
gnuplot "$style
set output \"[file join $plots burst.png]\"
set xrange \[$start:[expr {$start + 1.8}]\]
set xlabel \"time (us)\"
set ylabel \"OUT (V)\"
plot \"$data\" using 1:2 with lines linecolor rgb \"#1f4e9a\" notitle
"
set start [expr {$receive * 1e6 - 0.3}]
gnuplot "$style
set output \"[file join $plots receive.png]\"
set xrange \[$start:[lindex $rows end 0]\]
set xlabel \"time (us)\"
set ylabel \"VOUT (V)\"
plot \"$data\" using 1:3 with lines linecolor rgb \"#b0402a\" notitle
"

file delete -force $work
