source [file join [file dirname [info script]] harness.tcl]
source [file join $root scripts noise_table.tcl]

# gain squared 1e10, so 4e-15 V^2/Hz at the output is 632.5 fA/rtHz at the input
set values [noise_table::read [file join $cases noise_contributions.txt]]
set rows [noise_table::rows $values]
same "device totals only" {llength $rows} 6
same "largest first" {lindex $rows 0 0} m.xdut.xpre.xlarge
near "known total" {lindex $rows 0 1} 632.46 0.1
near "resistor" {lindex $rows 2 1} 300.0 0.1
near "small device" {lindex $rows 3 1} 100.0 0.1
same "negative kit term last" {lindex $rows end 0} m.xdut.xdrv.xswitch
near "negative kit term keeps its sign" {lindex $rows end 1} -500.0 0.1
same "bench source by name" {lindex $rows 1 0} rsource_noise

# the same values listed in the other order give the same table
set reversed [dict create]
foreach name [lreverse [dict keys $values]] {
    dict set reversed $name [dict get $values $name]
}
same "order of the file" {noise_table::rows $reversed} $rows

set table [split [noise_table::format_table $values] \n]
same "printed rows" {llength $table} 8
same "quiet sources counted" {lindex $table end-1} "(1 sources under 0.5 fA/rtHz left out)"
same "printed total" {lindex $table end} [format "%-60s %10.1f" noise_fa 1000.0]

proc raises {name script pattern} {
    set status [catch {uplevel 1 $script} message]
    report $name [expr {$status == 1 && [string match $pattern $message]}] "status $status, '$message'"
}
raises "missing file" {noise_table::read [file join $cases no_such_file.txt]} "*cannot read*"
raises "garbled line" {noise_table::read [file join $cases noise_garbled.txt]} "*cannot read*"
raises "no input spectrum" {noise_table::read [file join $cases noise_no_input.txt]} "*no inoise_spectrum*"

# the command line fails on a bad file
set status [catch {exec [info nameofexecutable] [file join $root scripts noise_table.tcl] [file join $cases noise_garbled.txt]} output]
report "command fails on a garbled file" [expr {$status == 1}] "status $status, '$output'"

finish
