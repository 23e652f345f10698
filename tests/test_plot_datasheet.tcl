source [file join [file dirname [info script]] harness.tcl]

proc plot_status {run} {
    global root
    set plots [file join [pwd] build test_plots]
    file mkdir $plots
    set status [catch {exec [info nameofexecutable] [file join $root scripts plot_datasheet.tcl] $run $plots 2>@1} output]
    file delete -force $plots
    return [list $status $output]
}

# a run folder with no ac curves
set empty [file join [pwd] build test_plot_run]
lappend scratch_folders $empty
file mkdir [file join $empty spec ac tt]
lassign [plot_status $empty] status output
report "missing curve fails" [expr {$status == 1 && [string match "*cannot read*zt_high_true.txt*" $output]}] "status $status, '$output'"

# a curve with a word in place of a number
file copy -force [file join $cases curve_garbled.txt] [file join $empty spec ac tt zt_high_true.txt]
lassign [plot_status $empty] status output
report "garbled curve fails" [expr {$status == 1 && [string match "*cannot read \"1.1e+02 oops\"*" $output]}] "status $status, '$output'"

finish
