source [file join [file dirname [info script]] .. scripts measure.tcl]

if {$argc != 2} {
    puts stderr "usage: tclsh benches/plot_channel.tcl CHANNEL_RAW PLOT_PNG"
    exit 2
}
lassign $argv raw_path plot_path
if {[auto_execok gnuplot] eq ""} {
    puts stderr "plot_channel: gnuplot is not installed"
    exit 1
}

set waves [measure::read_raw $raw_path]
set time [dict get $waves time]
set out [measure::wave $waves out]
set vout [measure::wave $waves vout]

# one point every 5 ns is plenty for a 2000-pixel plot
set step 5e-9
set data [file join [file dirname [file normalize $plot_path]] [file rootname [file tail $plot_path]].dat]
set channel [open $data w]
set next 0.0
foreach t $time a $out b $vout {
    if {$t >= $next} {
        puts $channel "[expr {$t * 1e6}] $a $b"
        set next [expr {$t + $step}]
    }
}
close $channel

set script [string map [list @DATA@ $data @PLOT@ $plot_path] {
set terminal pngcairo size 1600,900 font "sans,12"
set output "@PLOT@"
set multiplot layout 2,1
set grid
set autoscale xfix
set xlabel "time (us)"
set ylabel "OUT (V)"
plot "@DATA@" using 1:2 with lines linecolor rgb "#1f4e9a" notitle
set ylabel "VOUT (V)"
plot "@DATA@" using 1:3 with lines linecolor rgb "#b0402a" notitle
unset multiplot
}]
exec gnuplot << $script
file delete $data
