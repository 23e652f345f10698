source [file join [file dirname [info script]] harness.tcl]
source [file join $root scripts reports.tcl]

set flow_cases [file join $cases flow]
set scratch [scratch_folder flow]

# a report folder as the flow leaves it, from the cases given
proc reports_folder {name slow fast route drc antenna} {
    global scratch flow_cases
    set folder [file join $scratch $name]
    file mkdir $folder
    foreach {case target} [list $slow timing_slow.rpt $fast timing_fast.rpt $route 5_route_drc.rpt \
            $drc 6_drc.lyrdb $antenna antenna.rpt] {
        if {$case ne ""} {
            file copy -force [file join $flow_cases $case] [file join $folder $target]
        }
    }
    return $folder
}

proc run_flow {folder} {
    global env
    set env(FLOW_REPORTS) $folder
    set result [run_post flow ""]
    unset env(FLOW_REPORTS)
    return $result
}

# known answers, with the worst setup at the slow corner and the worst hold at the fast one
set dirty [run_flow [reports_folder dirty timing_slow.rpt timing_fast.rpt route_drc.rpt drc_one.xml antenna_one.rpt]]
figure_near violations_counted $dirty violations 4 0
figure_near setup_worst $dirty setup_slack_ns 16.5917 1e-6
figure_near hold_worst $dirty hold_slack_ns 0.0903 1e-6

# the same reports with the corners swapped
set swapped [run_flow [reports_folder swapped timing_fast.rpt timing_slow.rpt route_clean.rpt drc_clean.xml antenna_clean.rpt]]
figure_near violations_clean $swapped violations 0 0
figure_near setup_swapped $swapped setup_slack_ns 16.5917 1e-6
figure_near hold_swapped $swapped hold_slack_ns 0.0903 1e-6

# parsers alone
near route_two {reports::route_violations [file join $flow_cases route_drc.rpt]} 2 0
near drc_one {reports::drc_items [file join $flow_cases drc_one.xml]} 1 0
near antenna_one {reports::antenna_violations [file join $flow_cases antenna_one.rpt]} 1 0
near least_first {reports::least -0.2 0.3} -0.2 0
near least_second {reports::least 0.3 -0.2} -0.2 0

# missing, cut and garbled reports
post_fails timing_missing [run_flow [reports_folder no_fast timing_slow.rpt "" route_clean.rpt drc_clean.xml antenna_clean.rpt]] "*no report*timing_fast.rpt*"
post_fails route_missing [run_flow [reports_folder no_route timing_slow.rpt timing_fast.rpt "" drc_clean.xml antenna_clean.rpt]] "*no report*5_route_drc.rpt*"
post_fails drc_missing [run_flow [reports_folder no_drc timing_slow.rpt timing_fast.rpt route_clean.rpt "" antenna_clean.rpt]] "*no report*6_drc.lyrdb*"
post_fails antenna_missing [run_flow [reports_folder no_antenna timing_slow.rpt timing_fast.rpt route_clean.rpt drc_clean.xml ""]] "*no report*antenna.rpt*"
post_fails timing_garbled [run_flow [reports_folder garbled timing_slow.rpt timing_garbled.rpt route_clean.rpt drc_clean.xml antenna_clean.rpt]] "*gives 'INF' for setup_slack_ns*"
post_fails timing_untimed [run_flow [reports_folder untimed timing_untimed.rpt timing_fast.rpt route_clean.rpt drc_clean.xml antenna_clean.rpt]] "*timing_slow.rpt*"
post_fails drc_cut [run_flow [reports_folder cut timing_slow.rpt timing_fast.rpt route_clean.rpt drc_cut.xml antenna_clean.rpt]] "*not a whole KLayout report*"
post_fails route_garbled [run_flow [reports_folder route_garbled timing_slow.rpt timing_fast.rpt route_garbled.rpt drc_clean.xml antenna_clean.rpt]] "*neither empty nor a list*"
post_fails antenna_crash [run_flow [reports_folder antenna_crash timing_slow.rpt timing_fast.rpt route_clean.rpt drc_clean.xml antenna_crash.rpt]] "*no count of net violations*"

finish
