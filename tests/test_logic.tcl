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

near number_known {reports::number "least_separation_ns = 48.08\n" least_separation_ns} 48.08 0
fails number_missing {reports::number "bursts = 500\n" least_separation_ns} "*no single line*"
fails number_garbled {reports::number "least_separation_ns = short\n" least_separation_ns} "*not a number*"

# a stand-in for vvp that prints the given text, with the separation that its seed names, or fails
proc fake_vvp {name text status {first 48.08} {second 48.08}} {
    global scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    set path [file join $folder vvp]
    write_file $path [join [list "#!/bin/sh" "cat <<'END'" "${text}END" \
        "case \"\$*\" in *+seed=1*) echo 'least_separation_ns = $first' ;; *) echo 'least_separation_ns = $second' ;; esac" \
        "exit $status" ""] \n]
    file attributes $path -permissions 0755
    return $folder
}

# two bench seeds and three reset holds add up, and the least separation is the smaller, in either order
set tools [fake_vvp known "bursts = 500\nfailures = 2\nunknown_outputs = 1\n" 0 24.04 48.08]
file mkdir $scratch/known_run
set known [run_post logic $scratch/known_run $tools]
figure_near failures_summed $known failures 4 0
figure_near unknown_summed $known unknown_outputs 3 0
figure_near bursts_summed $known bursts 1000 0
figure_near separation_first $known least_separation_ns 24.04 0
set tools [fake_vvp swapped "bursts = 500\nfailures = 0\nunknown_outputs = 0\n" 0 48.08 24.04]
file mkdir $scratch/swapped_run
figure_near separation_second [run_post logic $scratch/swapped_run $tools] least_separation_ns 24.04 0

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
