set build [file normalize build/layout]
set target [file normalize doc/plots/driver_switch.png]
cd $build

# flatten the drawn cell, so every shape can be read from one .mag file
load driver_switch
flatten driver_switch_flat
load driver_switch_flat
save driver_switch_flat

set file [open driver_switch_flat.mag]
set shapes [dict create]
set layer ""
foreach line [split [read $file] \n] {
    if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
    if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
        dict lappend shapes $layer [list $x1 $y1 $x2 $y2]
    }
}
close $file

# layers bottom up, each with its colour and opacity
set palette {
    dnwell   {200 200 140} 0.5
    nwell    {170 200 170} 0.5
    pwell    {230 210 170} 0.0
    *diff    {60 160 60}   0.8
    *diffc   {60 160 60}   0.8
    *subdiff {140 120 60}  0.8
    poly     {200 40 40}   0.8
    locali   {140 90 180}  0.3
    metal1   {70 110 220}  0.4
    metal2   {220 120 220} 0.4
    metal3   {80 200 220}  0.4
    metal4   {230 190 60}  0.4
    mimcap   {90 90 90}    0.5
}

set all {}
dict for {layer list} $shapes { lappend all {*}$list }
set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
foreach r $all {
    lassign $r a b c d
    set x0 [expr {min($x0, $a)}]; set y0 [expr {min($y0, $b)}]
    set x1 [expr {max($x1, $c)}]; set y1 [expr {max($y1, $d)}]
}
set width 900
set scale [expr {($width - 1.0) / ($x1 - $x0)}]
set height [expr {int(($y1 - $y0) * $scale) + 1}]

set image [lrepeat $height [lrepeat $width {255 255 255}]]
foreach {pattern colour alpha} $palette {
    if {$alpha == 0} { continue }
    lassign $colour r g b
    dict for {layer list} $shapes {
        if {![string match $pattern $layer] || ($pattern eq "*diff" && [string match *sub* $layer])} { continue }
        foreach rect $list {
            lassign $rect a b c d
            set left [expr {int(($a - $x0) * $scale)}]
            set right [expr {max($left, int(($c - $x0) * $scale))}]
            set top [expr {$height - 1 - int(($d - $y0) * $scale)}]
            set bottom [expr {max($top, $height - 1 - int(($b - $y0) * $scale))}]
            for {set row $top} {$row <= $bottom} {incr row} {
                set line [lindex $image $row]
                for {set column $left} {$column <= $right} {incr column} {
                    lassign [lindex $line $column] pr pg pb
                    lset line $column [list [expr {int($pr + $alpha * ($r - $pr))}] \
                        [expr {int($pg + $alpha * ($g - $pg))}] [expr {int($pb + $alpha * ($b - $pb))}]]
                }
                lset image $row $line
            }
        }
    }
}

set ppm [file join $build driver_switch.ppm]
set file [open $ppm wb]
puts -nonewline $file "P6\n$width $height\n255\n"
foreach line $image {
    foreach pixel $line { puts -nonewline $file [binary format c3 $pixel] }
}
close $file

set comment [file join $build plot_comment.txt]
set file [open $comment w]
puts $file "Comment Made by layout/plot.tcl from the layout that layout/driver_switch.tcl draws"
close $file
file mkdir [file dirname $target]
exec pnmtopng -text $comment $ppm > $target
quit -noprompt
