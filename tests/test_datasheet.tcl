source [file join [file dirname [info script]] harness.tcl]
source [file join $root scripts datasheet_tables.tcl]

proc raises {name script pattern} {
    set status [catch {uplevel 1 $script} message]
    report $name [expr {$status == 1 && [string match $pattern $message]}] "status $status, '$message'"
}

# values.csv
set values [datasheet::read_values [file join $cases datasheet_values.csv]]
same "rows read" {lsort [dict keys $values]} {noise stress stress_mismatch}
lassign [datasheet::spread [dict get $values noise]] least typical greatest
same "least with its corner" {set least} {ff_cold 599.1}
same "typical at tt" {set typical} {tt 682.0}
same "greatest with its corner" {set greatest} {ss_hot 798.6}
lassign [datasheet::spread [lreverse [dict get $values noise]]] least typical greatest
same "least in the other order" {set least} {ff_cold 599.1}
same "greatest in the other order" {set greatest} {ss_hot 798.6}
lassign [datasheet::spread [dict get $values stress]] least typical greatest
same "typical of a row at a set supply" {set typical} {{tt vhv=12.6} 5.47}
same "mismatch sample named" {datasheet::cell [lindex [dict get $values stress_mismatch] 0]} "16.40 (ss_hot, vhv 12.6, sample 25)"
raises "garbled value" {datasheet::read_values [file join $cases datasheet_garbled.csv]} "*cannot read*"
raises "missing values" {datasheet::read_values [file join $cases no_such_values.csv]} "*cannot read*"
raises "no values to spread" {datasheet::spread {}} "*no values*"

# figures printed by a bench, corner by corner
set run [file join $cases datasheet_run]
near_list "idle power at each corner" {
    concat {*}[lmap pair [datasheet::figure_pairs $run power vhv_idle_mw {tt ss_hot ss_cold}] {lindex $pair 1}]
} {1.26933 0.739} 1e-6
same "corners that ran" {lmap pair [datasheet::figure_pairs $run power rx_mw {tt ss_hot}] {lindex $pair 0}} {tt ss_hot}
raises "figure not printed" {datasheet::figure_pairs $run power vdd_current {tt}} "*printed no vdd_current*"
raises "bench that never ran" {datasheet::figure_pairs $run noise noise_fa {tt}} "*no run of noise*"

# one column a corner
set table [split [datasheet::corner_table $run power {{"idle power" vhv_idle_mw mW}} {tt ss_hot}] \n]
same "corner columns in order" {lindex $table 3} "| idle power | 1.27 | 0.739  | mW   |"
raises "corner table with a figure missing" {datasheet::corner_table $run power {{"current" vdd_current A}} {tt}} "*printed no vdd_current*"
raises "corner table with a corner missing" {datasheet::corner_table $run power {{"idle power" vhv_idle_mw mW}} {tt ff_cold}} "*holds no log*"

# tables
set table [split [datasheet::grid {A B} {{x 1} {longer 22}}] \n]
same "grid lines" {llength $table} 7
same "grid width from the widest cell" {lindex $table 0} "+--------+----+"
raises "short table row" {datasheet::grid {A B} {{x}}} "*1 cells*"
same "small values keep three digits" {datasheet::format_value -0.0052176} -0.00522
same "large values round" {datasheet::format_value 39056.6896} 39057

finish
