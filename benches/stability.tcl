source [file join [file dirname [info script]] .. scripts measure.tcl]

# run folder of the deck that signoff has just run
set dir $env(SIGNOFF_DIR)

proc fail {message} {
    puts stderr "stability: $message"
    exit 1
}

proc slurp {path} {
    if {[catch {open $path} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# cut the preamplifier output from vout
set cells {}
set inside 0
set cut 0
foreach line [split [slurp [file join $dir cells.spice]] \n] {
    if {[regexp -nocase {^\.subckt\s+preamp\s} $line]} {
        set inside 1
    } elseif {$inside && [regexp -nocase {^\.ends} $line]} {
        lappend cells "Vloop VOUT LOOP dc 0 ac 0" "Iloop 0 VOUT dc 0 ac 0"
        set inside 0
    } elseif {$inside && [regexp -nocase {^(xmnc|xmpc)\s+vout\s} $line]} {
        regsub -nocase {^(\S+)\s+vout\s} $line {\1 LOOP } line
        incr cut
    }
    lappend cells $line
}
if {$cut != 2} {
    fail "found $cut of the two cascode drains on vout"
}
set channel [open [file join $dir cells_loop.spice] w]
puts $channel [join $cells \n]
close $channel

# the deck's own circuit, with a loop-gain control block
set control {
.control
set num_threads=1
op
foreach range @RANGE@
  let level = $range * vdd_value
  alter vrange dc = $&level
  alter v.xdut.xpre.vloop acmag = 1
  alter i.xdut.xpre.iloop acmag = 0
  ac dec 40 10k 2g
  set voltage_plot = $curplot
  let v1 = v(vout)
  let i1 = i(v.xdut.xpre.vloop)
  alter v.xdut.xpre.vloop acmag = 0
  alter i.xdut.xpre.iloop acmag = 1
  ac dec 40 10k 2g
  let v2 = v(vout)
  let i2 = i(v.xdut.xpre.vloop)
  let v1 = {$voltage_plot}.v1
  let i1 = {$voltage_plot}.i1
  let loop_gain = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
  let loop_magnitude = mag(loop_gain)
  let loop_phase = 180 / pi * cph(loop_gain)
  meas ac unity when loop_magnitude=1 fall=1
  meas ac phase_unity find loop_phase at=unity
  let margin = 180 + phase_unity
  let unity_mhz = unity / 1e6
  echo "loop $range margin $&margin unity $&unity_mhz"
end
.endc
.end
}
set deck {}
set skip 0
foreach line [split [slurp [file join $dir run.sp]] \n] {
    if {[regexp -nocase {^\.control} $line]} {
        set skip 1
    }
    if {!$skip} {
        if {[regexp -nocase {^\.include\s+cells\.spice} $line]} {
            set line ".include cells_loop.spice"
        }
        if {![regexp -nocase {^\.end\s*$} $line]} {
            lappend deck $line
        }
    }
    if {[regexp -nocase {^\.endc} $line]} {
        set skip 0
    }
}
# each range from the nodesets of its own settled transient
set log {}
cd $dir
foreach {range nodesets level} {0 receive_nodeset.spice 0 1 receive_low_nodeset.spice vdd} {
    if {![file exists $nodesets]} {
        fail "no operating point from the deck's transient for range $range"
    }
    set lines {}
    foreach line $deck {
        regsub -nocase {^(\.param\s+range_level\s*=\s*)0\s*$} $line "\\1$level" line
        lappend lines $line
    }
    lappend lines ".include $nodesets"
    set channel [open loop_$range.sp w]
    puts $channel [join $lines \n]
    puts $channel [string map [list @RANGE@ $range] $control]
    close $channel

    if {[catch {exec ngspice -b loop_$range.sp 2>@1} output]} {
        if {![string match *margin* $output]} {
            fail "ngspice failed on loop_$range.sp"
        }
    }
    append log $output \n
    if {![regexp "loop $range margin (\\S+) unity (\\S+)" $output -> margin($range) unity($range)]} {
        fail "no loop gain for range $range"
    }
}
set channel [open loop.log w]
puts $channel $log
close $channel

# one margin for each range, or the run fails
foreach {range name} {0 high 1 low} {
    if {[catch {
        measure::figure pm_${name}_deg $margin($range)
        measure::figure unity_${name}_mhz $unity($range)
    } message]} {
        fail "range $range: $message"
    }
}
