source [file join [file dirname [info script]] harness.tcl]
source [file join $root scripts measure.tcl]
source [file join $root scripts settling.tcl]

# 0.5 V decaying with 1 us enters a 50 mV band at ln(10) us
set T {}
set Y {}
for {set i 0} {$i <= 4000} {incr i} {
    set t [expr {$i * 1e-9}]
    lappend T $t
    lappend Y [expr {0.57 + 0.5 * exp(-$t / 1e-6)}]
}
near "decay known" {measure::settling $T $Y 0.57 0.05 0 4e-6} [expr {log(10) * 1e-6}] 2e-9
set below {}
foreach y $Y {
    lappend below [expr {1.14 - $y}]
}
near "decay from below" {measure::settling $T $below 0.57 0.05 0 4e-6} [expr {log(10) * 1e-6}] 2e-9
near "inside from the start" {measure::settling $T $Y 0.57 0.05 3e-6 4e-6} 3e-6 1e-12

# two excursions, the larger one first and then last: the later exit counts
set T {0 1e-6 2e-6 3e-6 4e-6 5e-6}
near "large excursion first" {measure::settling $T {0.2 -0.1 0.0 0.08 0.0 0.0} 0 0.05 0 5e-6} 3.375e-6 1e-12
near "large excursion last" {measure::settling $T {0.08 0.0 0.0 -0.1 0.2 0.0} 0 0.05 0 5e-6} 4.75e-6 1e-12

proc raises {name script pattern} {
    set status [catch {uplevel 1 $script} message]
    report $name [expr {$status == 1 && [string match $pattern $message]}] "status $status, '$message'"
}
raises "never settles" {measure::settling $T {0 0 0 0 0 0.2} 0 0.05 0 5e-6} "*still*outside the band*"
raises "garbled band" {measure::settling $T {0 0 0 0 0 0} 0 fifty 0 5e-6} "*must be numbers*"
raises "lists of unequal length" {measure::settling $T {0 0 0} 0 0.05 0 5e-6} "*points*"
raises "empty window" {measure::settling $T {0 0 0 0 0 0} 0 0.05 4e-6 1e-6} "*empty*"

finish
