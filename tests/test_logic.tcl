source [file join [file dirname [info script]] harness.tcl]
source [file join $root scripts reports.tcl]

set scratch [scratch_folder logic]

# counts in a simulation log
near count_known {reports::count "bursts = 500\nfailures = 3\n" failures} 3 0
near count_zero {reports::count "failures = 0" failures} 0 0
fails count_missing {reports::count "bursts = 500\n" failures} "*no line 'failures = N'*"
fails count_garbled {reports::count "failures = x3\n" failures} "*not a count*"
fails count_negative {reports::count "failures = -1\n" failures} "*not a count*"
fails count_twice {reports::count "failures = 0\nfailures = 2\n" failures} "*more than one*"

# a stand-in for vvp that prints the given text, or fails
proc fake_vvp {name text status} {
    global scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    set path [file join $folder vvp]
    write_file $path "#!/bin/sh\ncat <<'END'\n${text}END\nexit $status\n"
    file attributes $path -permissions 0755
    return $folder
}

# two bench seeds and three reset holds add up
set tools [fake_vvp known "bursts = 500\nfailures = 2\nunknown_outputs = 1\n" 0]
file mkdir $scratch/known_run
set known [run_post logic $scratch/known_run $tools]
figure_near failures_summed $known failures 4 0
figure_near unknown_summed $known unknown_outputs 3 0
figure_near bursts_summed $known bursts 1000 0

# a simulator that fails, one that stops early and one that prints garbage
set tools [fake_vvp crashed "failures = 0\n" 1]
file mkdir $scratch/crashed_run
post_fails vvp_crashed [run_post logic $scratch/crashed_run $tools] "*vvp*failed*"
set tools [fake_vvp stopped "bursts = 500\n" 0]
file mkdir $scratch/stopped_run
post_fails vvp_stopped [run_post logic $scratch/stopped_run $tools] "*no line 'failures = N'*"
set tools [fake_vvp garbled "bursts = 500\nfailures = many\n" 0]
file mkdir $scratch/garbled_run
post_fails vvp_garbled [run_post logic $scratch/garbled_run $tools] "*not a count*"

finish
