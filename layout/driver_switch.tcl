file mkdir build/layout
cd build/layout
foreach old [glob -nocomplain *.mag *.ext *.gds] { file delete $old }

# geometry helpers, all in um
proc um {value} { return [format %.3fum [expr {round($value * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via {layer x y} {
    switch $layer {
        via1 { square via1 $x $y 0.13; square m1 $x $y 0.18; square m2 $x $y 0.18 }
        via2 { square via2 $x $y 0.2; square m2 $x $y 0.3; square m3 $x $y 0.3 }
        via3 { square via3 $x $y 0.2; square m3 $x $y 0.3; square m4 $x $y 0.3 }
    }
}

proc matching {found pattern} {
    set rects {}
    dict for {layer list} $found {
        if {[string match $pattern $layer]} { lappend rects {*}$list }
    }
    return $rects
}

proc bounds {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc shifted {found dx dy} {
    set moved [dict create]
    dict for {layer list} $found {
        foreach r $list {
            lassign $r x1 y1 x2 y2
            dict lappend moved $layer [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
        }
    }
    return $moved
}

# shapes of a generated cell, read back from its .mag file
proc shapes {def} {
    set found [dict create]
    set layer ""
    set file [open $def.mag]
    foreach line [split [read $file] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend found $layer [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
        }
    }
    close $file
    return $found
}

# the PDK's generator draws the device in a cell of its own
proc generate {name device parameters} {
    box values 0 0 0 0
    if {[catch {magic::gencell sky130::sky130_fd_pr__$device $name {*}$parameters}] || [catch {instance list celldef $name} def]} {
        error "the generator refused $name: $device $parameters"
    }
    select cell $name
    delete
    writeall force $def
    return $def
}

# mim capacitors over the dialog's 30 um limit are drawn by the generator's own draw procedure
proc generate_large {name device parameters} {
    set def ${device}_$name
    load $def -force
    box values 0 0 0 0
    sky130::sky130_fd_pr__${device}_draw [dict merge [sky130::sky130_fd_pr__${device}_defaults] $parameters]
    save $def
    load driver_switch
    return $def
}

proc place {name def x y} {
    box values 0 0 0 0
    getcell $def child 0 0 parent [um $x] [um $y]
    identify $name
}

# a pin is a via stack up to metal4, where routes start
set pins [dict create]

proc pin {name x y from} {
    global pins
    if {$from eq "m1"} {
        via via1 [expr {$x - 1.4}] $y
        rect m2 [expr {$x - 1.4}] [expr {$y - 0.18}] [expr {$x - 0.7}] [expr {$y + 0.18}]
    }
    if {$from in {m1 m2}} {
        via via2 [expr {$x - 0.7}] $y
        rect m3 [expr {$x - 0.7}] [expr {$y - 0.3}] $x [expr {$y + 0.3}]
    }
    if {$from in {m1 m2 m3}} { via via3 $x $y }
    dict set pins $name [list $x $y]
}

proc stripe_via {x y1 y2} {
    if {$y2 - $y1 >= 0.41} {
        set low [expr {$y1 + 0.05}]; set high [expr {$y2 - 0.05}]
    } else {
        set low [expr {($y1 + $y2) / 2.0 - 0.13}]; set high [expr {$low + 0.26}]
    }
    rect via1 [expr {$x - 0.13}] $low [expr {$x + 0.13}] $high
    rect m1 [expr {$x - 0.16}] [expr {$low - 0.03}] [expr {$x + 0.16}] [expr {$high + 0.03}]
    return [list $low $high]
}

proc tap {kind x1 y1 x2 y2} {
    rect ${kind}subdiff $x1 $y1 $x2 $y2
    rect ${kind}subdiffcont [expr {$x1 + 0.125}] [expr {$y1 + 0.125}] [expr {$x2 - 0.125}] [expr {$y2 - 0.125}]
    rect locali [expr {$x1 + 0.125}] [expr {$y1 + 0.045}] [expr {$x2 - 0.125}] [expr {$y2 - 0.045}]
    rect mcon [expr {$x1 + 0.125}] [expr {$y1 + 0.125}] [expr {$x2 - 0.125}] [expr {$y2 - 0.125}]
    rect m1 [expr {$x1 + 0.065}] [expr {$y1 + 0.065}] [expr {$x2 - 0.065}] [expr {$y2 - 0.065}]
}

# a transistor with its fingers strapped: the a stripes on a bar over the bottom of the guard ring,
# the b stripes on a metal2 bar above, the gates on a metal1 bar; x is the ring's left edge,
# y its bottom (align bottom) or top (align top)
proc mos {name device x y align parameters args} {
    set options [dict merge {aside 0 alayer m1 tie 1 dummy 0} $args]
    set def [generate $name $device [dict merge {guard 1 botc 0} $parameters]]
    set found [shapes $def]
    if {$device eq "pfet_g5v0d16v0"} { open_drift $def }
    set guard [expr {[string match p* $device] ? "*nsubdiffcont" : "*psubdiffcont"}]
    lassign [bounds [matching $found $guard]] rx1 ry1 rx2 ry2
    set dy [expr {$align eq "bottom" ? $y - $ry1 : $y - $ry2}]
    place $name $def [expr {$x - $rx1}] $dy
    set found [shifted $found [expr {$x - $rx1}] $dy]

    # the extended drain of a g5v0d16v0 is contacted through a tap of the drain's type inside the ring
    set stripes [matching $found *diffc]
    if {[string match *d16v0 $device]} {
        lappend stripes {*}[matching $found [expr {[string match p* $device] ? "mvpsubdiffcont" : "mvnsubdiffcont"}]]
    }
    set stripes [lsort -real -index 0 $stripes]
    set gates [matching $found polycont]
    set ring [matching $found $guard]
    lassign [bounds $ring] rx1 ry1 rx2 ry2
    lassign [bounds $stripes] dx1 dy1 dx2 dy2
    set bottom [lindex [lsort -real -index 1 $ring] 0]
    set right [lindex [lsort -real -index 2 $ring] end]
    set abar [expr {([lindex $bottom 1] + [lindex $bottom 3]) / 2.0}]
    set aside [dict get $options aside]
    set alayer [dict get $options alayer]
    set xa [expr {$rx1 - 1.0}]
    set xg [expr {$rx1 - 3.6}]
    set xb [expr {$rx2 + 2.4}]
    set ybar [expr {$ry2 + 0.8}]
    if {[dict get $options dummy]} {
        set xa [expr {$rx1 - 0.5}]; set xg $xa; set xb [expr {$rx2 + 0.8}]
    }

    # source and drain stripes
    set index 0
    set bx1 1e9
    foreach stripe $stripes {
        lassign $stripe x1 y1 x2 y2
        set cx [expr {($x1 + $x2) / 2.0}]
        if {$index % 2 == $aside} {
            if {$alayer eq "m1"} {
                rect m1 [expr {$cx - 0.115}] [expr {$abar + 0.1}] [expr {$cx + 0.115}] $y1
            } else {
                lassign [stripe_via $cx $y1 $y2] low high
                rect m2 [expr {$cx - 0.15}] $abar [expr {$cx + 0.15}] [expr {max($y2, $high + 0.05)}]
            }
        } else {
            lassign [stripe_via $cx $y1 $y2] low high
            rect m2 [expr {$cx - 0.15}] [expr {min($y1, $low - 0.05)}] [expr {$cx + 0.15}] $ybar
            set bx1 [expr {min($bx1, $cx)}]
        }
        incr index
    }

    # a bar, tied to the guard ring where the a side is the body
    if {$alayer eq "m1"} {
        if {[dict get $options dummy]} {
            rect m1 [expr {$xa - 0.15}] [expr {$abar - 0.15}] [expr {$xb + 0.15}] [expr {$abar + 0.15}]
        } else {
            rect m1 [expr {$xa - 1.4}] [expr {$abar - 0.15}] [expr {$rx2 - 0.1}] [expr {$abar + 0.15}]
        }
        if {[dict get $options tie]} {
            rect mcon [expr {[lindex $bottom 0] + 0.05}] [lindex $bottom 1] [expr {[lindex $bottom 2] - 0.05}] [lindex $bottom 3]
        }
    } else {
        rect m2 [expr {$xa - 1.0}] [expr {$abar - 0.15}] [expr {$rx2 + 0.5}] [expr {$abar + 0.15}]
        if {[dict get $options tie]} {
            lassign $right x1 y1 x2 y2
            rect mcon $x1 [expr {$y1 + 0.05}] $x2 [expr {$y2 - 0.05}]
            rect m1 [expr {$x1 - 0.06}] $abar [expr {$x2 + 0.06}] $y2
            via via1 [expr {($x1 + $x2) / 2.0}] $abar
        }
    }

    # b bar
    rect m2 [expr {min($bx1, $xb) - 0.15}] [expr {$ybar - 0.15}] [expr {$xb + 0.3}] [expr {$ybar + 0.15}]

    # gate bar, joined around the left where the generator put contacts at both ends
    set top {}; set low {}
    foreach gate $gates {
        if {[lindex $gate 1] > $dy2} { lappend top $gate } else { lappend low $gate }
    }
    set gx [expr {$dx1 - 0.47}]
    foreach group [list $top $low] {
        if {![llength $group]} { continue }
        lassign [bounds $group] x1 y1 x2 y2
        rect m1 $gx [expr {$y1 - 0.03}] [expr {$x2 + 0.03}] [expr {$y2 + 0.03}]
    }
    if {[llength $low]} {
        lassign [bounds $low] x1 y1 x2 y2
        lassign [bounds $top] x3 y3 x4 y4
        rect m1 $gx [expr {$y1 - 0.03}] [expr {$gx + 0.23}] [expr {$y4 + 0.03}]
    }
    lassign [bounds $top] x1 y1 x2 y2
    set yg [expr {($y1 + $y2) / 2.0}]
    rect m1 [expr {$xg - 1.4}] [expr {$yg - 0.115}] $gx [expr {$yg + 0.115}]

    if {[dict get $options dummy]} {
        # gate, drain and source all on the well
        rect m1 [expr {$xa - 0.15}] [expr {$abar - 0.15}] [expr {$xa + 0.15}] [expr {$yg + 0.115}]
        via via1 $xb $ybar
        rect m1 [expr {$xb - 0.15}] [expr {$abar - 0.15}] [expr {$xb + 0.15}] $ybar
    } else {
        pin $name.a $xa $abar $alayer
        pin $name.b $xb $ybar m2
        pin $name.g $xg $yg m1
    }
    return [list $rx1 $ry1 $rx2 $ry2 $ybar]
}

# deep n-well under the p-wells of one stack device, its n-well ring tapped on the right
# and tied to the b bar, so the junction sees no more than the device's own drain to source
proc isolate {x1 y1 x2 y2 ybar inner} {
    set edge [expr {$inner + 1.03}]
    set outer [expr {$edge + 0.4}]
    rect dnwell [expr {$x1 - $edge}] [expr {$y1 - $edge}] [expr {$x2 + $edge}] [expr {$y2 + $edge}]
    rect nwell [expr {$x1 - $outer}] [expr {$y1 - $outer}] [expr {$x2 + $outer}] [expr {$y1 - $inner}]
    rect nwell [expr {$x1 - $outer}] [expr {$y2 + $inner}] [expr {$x2 + $outer}] [expr {$y2 + $outer}]
    rect nwell [expr {$x1 - $outer}] [expr {$y1 - $outer}] [expr {$x1 - $inner}] [expr {$y2 + $outer}]
    rect nwell [expr {$x2 + $inner}] [expr {$y1 - $outer}] [expr {$x2 + $outer}] [expr {$y2 + $outer}]
    set xt [expr {$x2 + $inner + 0.715}]
    tap mvn [expr {$xt - 0.21}] [expr {$y1 - $inner}] [expr {$xt + 0.21}] [expr {$y2 + $inner}]
    rect m2 [expr {$x2 + 1.0}] [expr {$ybar - 0.15}] $xt [expr {$ybar + 0.15}]
    via via1 $xt $ybar
}

# deep n-well under a pfet_g5v0d16v0, whose drift p-well is a hole in its n-well and would otherwise
# be the substrate; the n-well ring around it joins the device's own well, so it sits on the body
proc deepen {x1 y1 x2 y2} {
    set edge 1.1
    set outer [expr {$edge + 0.4}]
    rect dnwell [expr {$x1 - $edge}] [expr {$y1 - $edge}] [expr {$x2 + $edge}] [expr {$y2 + $edge}]
    rect nwell [expr {$x1 - $outer}] [expr {$y1 - $outer}] [expr {$x2 + $outer}] $y1
    rect nwell [expr {$x1 - $outer}] $y2 [expr {$x2 + $outer}] [expr {$y2 + $outer}]
    rect nwell [expr {$x1 - $outer}] [expr {$y1 - $outer}] $x1 [expr {$y2 + $outer}]
    rect nwell $x2 [expr {$y1 - $outer}] [expr {$x2 + $outer}] [expr {$y2 + $outer}]
}

# the generator leaves the drift p-well of a pfet_g5v0d16v0 1.68 um wide inside its n-well, under the
# 2 um of nwell.8, and its guard ring too close to widen it; the left side of the ring and the n-well
# strip beside the drift are taken out of the generated cell, so the drift runs out to the ring that
# deepen draws, and the three other sides still tap the body
proc open_drift {def} {
    set found [shapes $def]
    lassign [bounds [matching $found pwell]] px1 py1 px2 py2
    set side {}
    foreach contact [matching $found mvnsubdiffcont] {
        lassign $contact x1 y1 x2 y2
        if {$x2 < $px1 && $y2 - $y1 > $x2 - $x1} { set side $contact }
    }
    # nothing to take out where the ring has no left side
    if {![llength $side]} { return }
    lassign $side sx1 sy1 sx2 sy2
    lassign [bounds [matching $found mvnsubdiff]] gx1 gy1 gx2 gy2
    set inner [expr {$gy2 - 0.29}]
    load $def
    rect pwell $sx1 $py1 $px1 $py2
    box values [um [expr {$gx1 - 0.1}]] [um [expr {-$inner}]] [um [expr {$sx2 + 0.1}]] [um $inner]
    erase mvnsubdiff
    erase mvnsubdiffcont
    box values [um [expr {$gx1 - 0.1}]] [um [expr {-$inner - 0.06}]] [um [expr {$sx2 + 0.1}]] [um [expr {$inner + 0.06}]]
    erase locali
    save $def
    load driver_switch
}

# mim capacitor: top plate on metal4, bottom plate brought out on metal3 to its left
proc mim {name w l x y {top 0.5}} {
    if {$w > 30 || $l > 30} {
        set def [generate_large $name cap_mim_m3_1 [list w $w l $l]]
    } else {
        set def [generate $name cap_mim_m3_1 [list w $w l $l]]
    }
    set found [shapes $def]
    lassign [bounds [dict get $found metal3]] mx1 my1 mx2 my2
    set dx [expr {$x - $mx1}]; set dy [expr {$y - $my2}]
    place $name $def $dx $dy
    set found [shifted $found $dx $dy]
    lassign [bounds [dict get $found metal3]] mx1 my1 mx2 my2
    lassign [bounds [dict get $found metal4]] tx1 ty1 tx2 ty2
    global pins
    dict set pins $name.top [list [expr {$tx1 + 0.5 + $top * ($tx2 - $tx1 - 1.0)}] [expr {$ty2 - 0.5}]]
    set yb [expr {$my2 - 1.0}]
    rect m3 [expr {$mx1 - 1.6}] [expr {$yb - 0.4}] [expr {$mx1 + 0.2}] [expr {$yb + 0.4}]
    pin $name.bot [expr {$mx1 - 1.2}] $yb m3
    return [list $mx1 $my1 $mx2 $my2]
}

load driver_switch -force

# pmos row above the routing channel: name, device, ring left edge, parameters, options; the
# generator's pfet_g5v0d16v0 breaks diff/tap.19 without its bottom gate contact, so those keep
# both and take their source bar on metal2
set pmos_row {
    MP1  pfet_g5v0d10v5 5    {w 15 l 0.5 nf 2}      {}
    MP2  pfet_g5v0d10v5 17.1 {w 33.335 l 0.5 nf 12} {}
    MP3  pfet_g5v0d10v5 37.1 {w 33.335 l 0.5 nf 12} {}
    MCP  pfet_g5v0d10v5 57.1 {w 2 l 0.5 nf 1}       {}
    MHP1 nfet_g5v0d16v0 68   {w 10 l 1.06 nf 1}    {aside 1}
    MHP2 nfet_g5v0d16v0 89   {w 10 l 1.06 nf 1}    {aside 1}
    MPQ  pfet_g5v0d10v5 107  {w 2 l 0.5 nf 1}       {}
    MGH  pfet_g5v0d16v0 117.5 {w 5 l 1.05 nf 1 botc 1} {aside 1 alayer m2}
}
foreach {name device x parameters options} $pmos_row {
    set ring($name) [mos $name $device $x 30 bottom $parameters {*}$options]
}

# gate ladder: the two elements side by side, each between dummies in a well of its own,
# the dummies of a row as long as its elements
set ladder {
    DUM_L 125   {tie 1 dummy 1}  MA 153.8 {tie 0}  MB 184.6 {tie 0}  DUM_R 210.4 {tie 1 dummy 1}
    MS    241.2 {}               MT 252.5 {}
}
foreach {row shift y length} {1 9.5 40.5 20 2 8 30 15.7} {
    foreach {name x options} $ladder {
        set name [regsub {^(DUM|M.)} $name "\\1$row"]
        set size [expr {[string match M?? $name] && [string index $name 1] in {S T} ? {w 0.42 l 0.5 nf 1} : "w 0.5 l $length nf 1"}]
        set ring($name) [mos $name pfet_g5v0d10v5 [expr {$x + $shift}] $y bottom $size {*}$options]
    }
    rect nwell [expr {124 + $shift}] [expr {$y - 0.8}] [expr {256 + $shift}] [expr {$y + 3.1}]
}

# nmos row below the channel, each stack device isolated
set nmos_row {
    MF  nfet_01v8      5    {w 5 l 0.15 nf 20}    {alayer m2}
    MN1 nfet_g5v0d10v5 28   {w 5 l 0.5 nf 2}      {}
    MN4 nfet_g5v0d10v5 40.1 {w 25 l 0.5 nf 4}     {}
    MN2 nfet_g5v0d10v5 60   {w 25 l 0.5 nf 8}     {}
    MN3 nfet_g5v0d10v5 81   {w 25 l 0.5 nf 8}     {}
    MCN nfet_g5v0d10v5 102  {w 2 l 0.5 nf 1}      {}
    MGC nfet_g5v0d16v0 117.5 {w 5 l 1.06 nf 1}    {aside 1}
    MNQ nfet_g5v0d16v0 132  {w 5 l 1.06 nf 1}    {aside 1}
    MHQ nfet_g5v0d16v0 153.5 {w 50 l 1.06 nf 1}   {aside 1}
}
foreach {name device x parameters options} $nmos_row {
    set ring($name) [mos $name $device [expr {$x + 1.3}] -6 top $parameters {*}$options]
}

# bias devices of the follower gates under the stack, clear of the deep n-wells above; ring left edge,
# ring top, parameters, options
set bias_row {
    MSB1 pfet_g5v0d16v0 14.5  -42.5 {w 5 l 20 nf 1 botc 1} {aside 1 alayer m2}
    MRN1 nfet_g5v0d16v0 53.5  -44.5 {w 5 l 1.06 nf 1}      {aside 1}
    MSB2 pfet_g5v0d16v0 70.5  -42.5 {w 5 l 20 nf 1 botc 1} {aside 1 alayer m2}
    MRP2 pfet_g5v0d10v5 104.6 -42.5 {w 0.6 l 1 nf 1}       {}
    MRX2 nfet_g5v0d16v0 10 -84 {w 5 l 4 nf 1}         {aside 1}
    MBX2 nfet_g5v0d16v0 74.1 -84 {w 5 l 1.06 nf 1}      {aside 1}
    MSK1 nfet_g5v0d16v0 98 -64 {w 20 l 1.06 nf 1}     {aside 1}
}
foreach {name device x y parameters options} $bias_row {
    set ring($name) [mos $name $device $x $y top $parameters {*}$options]
}
foreach name {MGH MSB1 MSB2} {
    deepen {*}[lrange $ring($name) 0 3]
}

# the four matched diodes of the bridge's middle node in one row over its two capacitors, each
# in an n-well of its own on its source
foreach {name x} {MD1 170.8 MD2 200.8 MD3 230.8 MD4 260.8} {
    set ring($name) [mos $name pfet_g5v0d10v5 $x -6 top {w 0.42 l 20 nf 1}]
}

# isolated wells: devices, p-well net, deep n-well net, largest reverse bias in V, and the distance
# from the guard ring to the n-well ring, wider at the 16 V devices for the spacing of their drift n-wells
set wells {
    {MN1 MN4} FOOT XN2 4.75 1.0
    MN2       XN2  XN3 4.75 1.0
    MN3       XN3  OUT 4.75 1.0
    MCN       OUT  LT  0.5  1.0
    MNQ       GQ   GCN 4.75 1.97
    MHQ       VQ   G3  6.0  1.97
    MHP1      XP1  VHV 4.75 1.97
    MHP2      XP2  VHV 8.6  1.97
    MRN1      VHVL B1  1.0  1.97
    MRX2      VQ   XP2 9.1  1.97
    MBX2      VQ   B2  8.0  1.97
    MSK1      VHVL XP1 4.75 1.97
}
foreach {group pwell dnwell bias inner} $wells {
    lassign [bounds [lmap name $group {lrange $ring($name) 0 3}]] x1 y1 x2 y2
    isolate $x1 $y1 $x2 $y2 [lindex $ring([lindex $group 0]) 4] $inner
    set width [expr {$x2 - $x1 + 2 * $inner}]
    set height [expr {$y2 - $y1 + 2 * $inner}]
    lappend junctions [list $pwell $dnwell [expr {$width * $height}] [expr {2 * ($width + $height)}] $bias]
}

# capacitors: the bridge pair under its diodes with the middle node between them, CTOP under the
# cut pair, and the rest above the short devices of the upper row
foreach {name w x y top} {CBB 60 166 -10 0.9365 CBA 60 231 -10 0.217 CTOP 35 112 -20 0.29} {
    mim $name $w $w $x $y $top
}
foreach {name w x top} {CXP 22 92.5 0.09 CLT 12 147 0.18 CGC 18 167.5 0.5 CXN 22 197 0.35} {
    mim $name $w $w $x [expr {47.4 + $w}] $top
}

# routing: each net has a metal3 track in the channel, reached from every pin by a metal4 drop;
# the cut-pair gate GCN gets empty tracks beside it, since every femtofarad on it slows its recovery,
# and the bias nets of the rows below take the lowest tracks, clear of the drops from the upper row
set nets {
    B1    {MHP1.g MSB1.b MRN1.b MRN1.g MSK1.g}
    VTOP  {MSB1.g MSB2.g}
    B2    {MHP2.g MSB2.b MRP2.a MBX2.b}
    VHV   {MP1.a CXP.top MHP1.b MHP2.b MSB1.a MSB2.a}
    H1    {MP1.g}
    XP1   {MP1.b MP2.a CXP.bot MHP1.a MSK1.b}
    VHVL  {MP2.g MRN1.a MGH.g MSK1.a}
    XP2   {MP2.b MP3.a MHP2.a MRX2.b}
    OUT   {MP3.b MCP.b MN3.b MCN.a CLT.top CTOP.top}
    G3    {MP3.g MCP.g MN3.g MHQ.b MA1.b MA1.g MB1.a MS1.g MT1.b MA2.a MB2.b MB2.g MS2.b MT2.g
           CTOP.bot CBA.top CGC.top MRP2.b MRP2.g MD1.a MGH.a}
    LT    {MCP.a MCN.b CLT.bot MA1.a MB1.b MB1.g MS1.b MT1.g}
    VHALF {MA2.b MA2.g MB2.a MS2.g MT2.b}
    -     {}
    GCN   {MCN.g MGC.b MNQ.b CGC.bot MGH.b}
    -     {}
    GQ    {MPQ.b MNQ.a}
    XN3   {MN3.a MN2.b}
    VMID  {MN2.g}
    XN2   {MN2.a MN1.b MN4.b CXN.top}
    G1    {MN1.g MHQ.g MNQ.g}
    RXH   {MN4.g MGC.g MPQ.g MRX2.g MBX2.g}
    FOOT  {MN1.a MN4.a MF.b}
    MFG   {MF.g}
    VSS   {MF.a MGC.a CXN.bot CBB.bot MD4.b}
    VQ    {MHQ.a MPQ.a MRX2.a MBX2.a}
}

set drops {}
set track 1.0
foreach {net members} $nets {
    if {![llength $members]} {
        set track [expr {$track + 1.1}]
        continue
    }
    set xs {}
    foreach member $members {
        lassign [dict get $pins $member] x y
        rect m4 [expr {$x - 0.25}] $y [expr {$x + 0.25}] $track
        via via3 $x $track
        lappend drops [list $net $x [expr {min($y, $track)}] [expr {max($y, $track)}]]
        lappend xs $x
    }
    set x1 [expr {min([tcl::mathfunc::min {*}$xs], 2.0) - 0.3}]
    set x2 [expr {max([tcl::mathfunc::max {*}$xs], 3.5) + 0.3}]
    rect m3 $x1 [expr {$track - 0.25}] $x2 [expr {$track + 0.25}]
    set trackof($net) $track
    set track [expr {$track + 1.1}]
}

# the diode chain and the bridge's middle node stay out of the channel, each on a short metal3 strap
# over the diode row, so that MB sees no other net along the way; MD4's gate joins its drain there
set straps {
    VSS -3.9 {MD4.g MD4.b}
    MB -3.9 {MD2.g MD2.b MD3.a CBB.top CBA.bot}
    D1 -2.8 {MD1.g MD1.b MD2.a}
    D3 -2.8 {MD3.g MD3.b MD4.a}
}
foreach {net y members} $straps {
    set xs {}
    foreach member $members {
        lassign [dict get $pins $member] x from
        rect m4 [expr {$x - 0.25}] [expr {min($from, $y)}] [expr {$x + 0.25}] [expr {max($from, $y)}]
        via via3 $x $y
        lappend drops [list $net $x [expr {min($from, $y)}] [expr {max($from, $y)}]]
        lappend xs $x
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    rect m3 $x1 [expr {$y - 0.25}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + 0.25}]
    if {![info exists trackof($net)]} {
        box values [um [expr {$x1 + 0.5}]] [um [expr {$y - 0.25}]] [um [expr {$x1 + 0.9}]] [um [expr {$y + 0.25}]]
        label $net c metal3
    }
}

# each ladder well joins its two well switches on metal3, so neither reaches the other only through the well
foreach row {1 2} {
    lassign [dict get $pins MS$row.a] x1 y
    lassign [dict get $pins MT$row.a] x2
    rect m3 [expr {$x1 - 0.3}] [expr {$y - 0.3}] [expr {$x2 + 0.3}] [expr {$y + 0.3}]
}

# a drop that crosses a pin or drop of another net would short on metal4, and one of its own
# net that runs beside it breaks the spacing rule
set collisions {}
foreach one $drops {
    lassign $one net x y1 y2
    foreach other $drops {
        lassign $other net2 x2 low high
        set apart [expr {abs($x - $x2)}]
        if {($net ne $net2 || $apart > 0.01) && $apart < 0.9 && $y1 < $high + 0.6 && $low < $y2 + 0.6} {
            lappend collisions "$net and $net2 near x = $x"
        }
    }
}

if {[llength $collisions]} {
    error "metal4 drops collide: [join [lsort -unique $collisions] {, }]"
}

# ports, labelled on their tracks at the left end
set ports {OUT FOOT H1 G1 RXH MFG VQ VMID VHALF VHVL VHV VSS VTOP}
set order 1
foreach port $ports {
    set y $trackof($port)
    box values [um 2.8] [um [expr {$y - 0.25}]] [um 3.2] [um [expr {$y + 0.25}]]
    label $port c metal3
    port make $order
    incr order
}

# inner nets named in the extraction, the ladder wells at their tie pins (the straps carry their own)
foreach net {XP1 XP2 G3 LT GCN GQ XN3 XN2 B1 B2} {
    set y $trackof($net)
    box values [um 2.8] [um [expr {$y - 0.25}]] [um 3.2] [um [expr {$y + 0.25}]]
    label $net c metal3
}
foreach net {W1 W2} device {MS1 MS2} {
    lassign [dict get $pins $device.a] x y
    box values [um [expr {$x - 0.2}]] [um [expr {$y - 0.2}]] [um [expr {$x + 0.2}]] [um [expr {$y + 0.2}]]
    label $net c metal4
}

select top cell
save driver_switch
gds write driver_switch

# Magic writes the PDK's g5v0d16v0 cells without their extended-drain marker (EDID, 81/57) and reads
# such a GDS back as an nfet_g5v0d10v5 with source and drain joined, so the marker is added here
# over each drift region, from the drain tap through the gate to the source.
proc gds_real {bytes} {
    binary scan $bytes cucu7 head digits
    set mantissa 0.0
    foreach digit [lreverse $digits] { set mantissa [expr {($mantissa + $digit) / 256.0}] }
    set value [expr {$mantissa * pow(16, ($head & 0x7f) - 64)}]
    return [expr {$head & 0x80 ? -$value : $value}]
}

proc gds_record {type data {kind 0}} {
    return [binary format Scc [expr {4 + [string length $data]}] $type $kind]$data
}

proc mark_extended_drains {file} {
    set handle [open $file rb]
    set data [read $handle]
    close $handle
    set output ""
    set position 0
    set name ""
    while {$position < [string length $data]} {
        binary scan $data @${position}Sucu length type
        set length [expr {$length & 0xffff}]
        if {$length < 4} { break }
        set record [string range $data $position [expr {$position + $length - 1}]]
        if {$type == 0x03} {
            set metres [gds_real [string range $record 12 19]]
            set scale [expr {5e-9 / $metres}]
        }
        if {$type == 0x06} { set name [string trimright [string range $record 4 end] "\0"] }
        if {$type == 0x07 && [regexp {([np])fet_g5v0d16v0} $name -> kind]} {
            set found [shapes $name]
            lassign [bounds [concat [matching $found extdrain] [matching $found mv${kind}mos] \
                [matching $found mv${kind}diff] [matching $found mv${kind}subdiff]]] x1 y1 x2 y2
            set xy {}
            foreach {x y} [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] {
                lappend xy [expr {round($x * 200 * $scale)}] [expr {round($y * 200 * $scale)}]
            }
            append output [gds_record 0x08 ""] [gds_record 0x0d [binary format S 81] 2] \
                [gds_record 0x0e [binary format S 57] 2] [gds_record 0x10 [binary format I* $xy] 3] [gds_record 0x11 ""]
        }
        append output $record
        incr position $length
    }
    set handle [open $file wb]
    puts -nonewline $handle $output
    close $handle
}
mark_extended_drains driver_switch.gds

# own rule check, on the cell as drawn and with the full rules, since the default set leaves out
# nwell.8
drc euclidean on
drc style drc(full)
drc catchup
drc check
drc catchup
set errors 0
foreach {why boxes} [drc listall why] {
    puts "drc: [llength $boxes] of $why"
    incr errors [llength $boxes]
}
puts "drc errors: $errors"

# own extraction, from a flat copy of the .mag where Magic still sees the extended drain, so that
# the substrate is one node with VSS
flatten driver_switch_flat
load driver_switch_flat
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o driver_switch_magic.spice

# ad and pd of the g5v0d16v0 devices are 1e-3 as in the schematic, because the drain diodes inside
# these models stall the transient at their drawn area
set file [open driver_switch_magic.spice]
set text [regsub -all {\n\+} [read $file] { }]
close $file
set lines {}
foreach line [split $text \n] {
    if {[string match *fet_g5v0d16v0* $line]} {
        regsub {ad=\S+} $line {ad=1e-3} line
        regsub {pd=\S+} $line {pd=1e-3} line
    }
    if {[string match .ends* $line]} { break }
    regsub {^\.subckt driver_switch_flat } $line {.subckt driver_switch } line
    lappend lines $line
}

# fingers merged into the schematic's devices, so the benches reach each device by its schematic name
proc mos_key {model gate bulk ends length} {
    return [list $model $gate $bulk [lsort $ends] [format %.3f $length]]
}

proc joined {path} {
    set file [open $path]
    set text [regsub -all {\n\+} [read $file] { }]
    close $file
    return [split $text \n]
}

set schematic [dict create]
set byname [dict create]
foreach line [joined ../xschem/driver_switch.spice] {
    if {![regexp {^(X\S+) (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__[np]fet_\S+) (.*)$} $line -> name drain gate source bulk model parameters]} { continue }
    regexp {\mL=(\S+)} $parameters -> length
    set key [mos_key $model $gate $bulk [list $drain $source] $length]
    if {[dict exists $schematic $key]} { error "schematic devices [dict get $schematic $key name] and $name are alike" }
    dict set schematic $key [dict create name $name drain $drain gate $gate source $source bulk $bulk model $model length $length]
    dict set byname $name [dict get $schematic $key]
}

set merged [dict create]
set kept {}
foreach line $lines {
    if {![regexp {^X\S+ (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__[np]fet_\S+) (.*)$} $line -> drain gate source bulk model parameters]} {
        lappend kept $line
        continue
    }
    # shorted dummies stay as drawn
    if {$drain eq $gate && $gate eq $source && $source eq $bulk} {
        lappend kept $line
        continue
    }
    foreach field {ad as pd ps w l} { regexp "\\m${field}=(\\S+)" $parameters -> value($field) }
    set key [mos_key $model $gate $bulk [list $drain $source] $value(l)]
    # a device that matches none is left as drawn, for the match of this netlist to find
    if {![dict exists $schematic $key]} {
        lappend kept $line
        continue
    }
    set device [dict get $schematic $key]
    if {$drain ne [dict get $device drain]} {
        lassign [list $value(as) $value(ad) $value(ps) $value(pd)] value(ad) value(as) value(pd) value(ps)
    }
    set name [dict get $device name]
    if {![dict exists $merged $name]} {
        dict set merged $name [dict create ad 0 as 0 pd 0 ps 0 w 0 nf 0]
        lappend kept "@$name"
    }
    foreach field {ad as pd ps w} { dict set merged $name $field [expr {[dict get $merged $name $field] + $value($field)}] }
    dict set merged $name nf [expr {[dict get $merged $name nf] + 1}]
}
set lines {}
foreach line $kept {
    if {[string index $line 0] ne "@"} {
        lappend lines $line
        continue
    }
    set name [string range $line 1 end]
    set device [dict get $byname $name]
    set sums [dict get $merged $name]
    lappend lines [format "%s %s %s %s %s %s ad=%.6g as=%.6g pd=%.6g ps=%.6g w=%.6g l=%s nf=%d" $name \
        [dict get $device drain] [dict get $device gate] [dict get $device source] [dict get $device bulk] [dict get $device model] \
        [dict get $sums ad] [dict get $sums as] [dict get $sums pd] [dict get $sums ps] [dict get $sums w] [dict get $device length] [dict get $sums nf]]
}

# p-well to deep n-well junctions, carried as capacitors at the charge-average of the PDK's pw2dn diode
# from 0 V to the largest reverse bias, less the 0.12 fF/um2 that Magic already extracts on the area
set cj 0.38945; set mj 0.33982; set pb 0.58758
set cjsw 0.3743; set mjsw 0.23357
set index 0
foreach junction $junctions {
    lassign $junction anode cathode area perimeter bias
    set plate [expr {$cj * $pb / (1 - $mj) * (pow(1 + $bias / $pb, 1 - $mj) - 1) / $bias}]
    set side [expr {$cjsw * $pb / (1 - $mjsw) * (pow(1 + $bias / $pb, 1 - $mjsw) - 1) / $bias}]
    set farads [expr {$area * ($plate - 0.12) + $perimeter * $side}]
    lappend lines [format "Cwell%d %s %s %.4gf" $index $cathode $anode $farads]
    incr index
}
lappend lines ".ends"

# Magic lists the parasitics in no fixed order, and the order moves ngspice's timestep at marginal
# points, so each capacitor gets its nets in name order and the list is sorted
set header {}; set devices {}; set parasitics {}
foreach line $lines {
    if {[regexp {^C\S* (\S+) (\S+) (\S+)} $line -> one two farads]} {
        lappend parasitics [list {*}[lsort [list $one $two]] $farads]
    } elseif {[regexp {^X} $line]} {
        lappend devices $line
    } elseif {$line ne ".ends"} {
        lappend header $line
    }
}
set lines [concat $header [lsort -dictionary $devices]]
set index 0
foreach parasitic [lsort -dictionary $parasitics] {
    lappend lines "C$index [join $parasitic { }]"
    incr index
}
lappend lines ".ends"
set file [open driver_switch.spice w]
puts $file [join $lines \n]
close $file

if {$errors > 0} {
    puts "Magic finds $errors rule errors in driver_switch"
    exit 1
}
quit -noprompt
