set here [file dirname [file normalize [info script]]]
cd [file dirname $here]

set passed 0
set failed 0
set files [lsort [glob -nocomplain -directory $here test_*.tcl]]
if {[llength $files] == 0} {
    puts "no test files in $here"
    exit 1
}

foreach path $files {
    set name [file tail $path]
    set status [catch {exec [info nameofexecutable] $path 2>@1} output options]
    puts $output

    # a file that dies before its summary counts as one failure
    # exec appends its own line when the file exits non-zero
    regsub {\n?child process exited abnormally$} [string trimright $output] {} output
    set summary [lindex [split [string trimright $output] \n] end]
    if {![regexp {^(\d+) passed, (\d+) failed$} $summary -> file_passed file_failed]} {
        puts "FAIL $name: no summary line"
        incr failed
        continue
    }
    incr passed $file_passed
    incr failed $file_failed
    if {$status && $file_failed == 0} {
        puts "FAIL $name: exit status non-zero with no failed test"
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
