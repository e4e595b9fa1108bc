# tests of the flow's report reading, on reports with known answers, and of
# the flow script itself on a stand-in flow that only copies those reports
source [file join [file dirname [info script]] .. flow reports.tcl]

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set runner [file join $here .. flow tutqo_seq.tcl]
set scratch [file join [pwd] build tests flow]
file delete -force $scratch
file mkdir $scratch
source [file join [file dirname [info script]] check.tcl]

proc slack {name corner} {
    global cases
    return [flowrpt::worst [flowrpt::corner_slack [file join $cases $name] {slow fast}] $corner]
}

# corners: the worst group of the worst of setup and hold
check "slow corner worst in setup, negative" {slack flow_corners.rpt slow} -0.1375 1e-9
check "fast corner worst in hold, first group" {slack flow_corners.rpt fast} 0.0612 1e-9
check "slow corner worst in hold, fast sections first" {slack flow_corners_fast_first.rpt slow} 0.2050 1e-9
check "fast corner worst in setup, fast sections first" {slack flow_corners_fast_first.rpt fast} 0.4210 1e-9
check "setup and hold kept apart" {flowrpt::corner_slack [file join $cases flow_corners.rpt] slow} {slow {max -0.1375 min 0.2814}}
check "a group named with a space" {flowrpt::group_slack {{Group Slack} {-----} {path delay   1.5883}} here} 1.5883 1e-9

# the final report's worst setup slack, printed to two decimals
set corners [flowrpt::corner_slack [file join $cases flow_corners.rpt] {slow fast}]
check "final report's worst slack" {flowrpt::finish_slack [file join $cases flow_finish.rpt]} -0.14 1e-9
check "corners agree with the final report" {flowrpt::agrees $corners -0.14} -0.1375 1e-9
fails "corners against a final report of the other sign" {flowrpt::agrees $corners 0.14} "*disagrees with the final report's 0.14 ns"
fails "corners against a final report twice as large" {flowrpt::agrees $corners -0.28} "*disagrees*"

# detailed routing: the last count, matched by the DRC report
set log [file join $cases flow_route.log]
set drc [file join $cases flow_route_drc.rpt]
check "violations after the last iteration" {flowrpt::route_violations $log $drc} 3
set clean [file join $scratch clean.log]
set handle [open $clean w]
puts $handle {[INFO DRT-0199]   Number of violations = 7.}
puts $handle {[INFO DRT-0199]   Number of violations = 0.}
close $handle
close [open [file join $scratch clean_drc.rpt] w]
check "no violations, empty DRC report" {flowrpt::route_violations $clean [file join $scratch clean_drc.rpt]} 0
fails "a clean count against a DRC report of three" {flowrpt::route_violations $clean $drc} "*lists 3 violations where * counts 0"
fails "three counted, DRC report empty" {flowrpt::route_violations $log [file join $scratch clean_drc.rpt]} "*lists 0 violations where * counts 3"

# missing and garbled reports fail
fails "missing corner report" {slack none.rpt slow} "flow: no report *none.rpt"
fails "garbled slack" {slack flow_corners_garbled.rpt slow} "*cannot read a group's slack from 'clk * 0.28l4'"
fails "a corner missing" {slack flow_corners_slow_only.rpt slow} "*no section 'fast report_checks -path_delay max'"
fails "a section without a group" {slack flow_corners_no_group.rpt slow} "*'slow report_checks -path_delay min': no path group"
fails "an empty report" {slack [file join $scratch clean_drc.rpt] slow} "*no section 'slow report_checks -path_delay max'"
fails "a wrong report in place of the corners" {slack flow_finish.rpt slow} "*no section 'slow report_checks*"
fails "final report without its worst slack" {flowrpt::finish_slack [file join $cases flow_corners.rpt]} "*no section 'finish report_worst_slack'"
fails "missing router log" {flowrpt::route_violations [file join $scratch none.log] $drc} "flow: no report *none.log"
fails "missing DRC report" {flowrpt::route_violations $log [file join $scratch none.rpt]} "flow: no report *none.rpt"
fails "garbled violation count" {flowrpt::route_violations [file join $cases flow_route_garbled.log] $drc} "*cannot read '1l' as a violation count"
fails "router log without a count" {flowrpt::route_violations $drc $drc} "*no 'Number of violations' line*"

# the flow script on a stand-in flow: copies is a list of case and report
# names (a report under reports/, a log under logs/), status its exit status;
# returns the script's exit status, its output and its messages
proc stand_in {copies {status 0}} {
    global env cases runner scratch
    set home [file join $scratch home]
    file delete -force $home
    file mkdir [file join $home platforms ihp-sg13g2]
    close [open [file join $home platforms ihp-sg13g2 make_tracks.tcl] w]
    set recipe "finish:\n\tmkdir -p \$(WORK_HOME)/reports/ihp-sg13g2/tutqo_seq/base \$(WORK_HOME)/logs/ihp-sg13g2/tutqo_seq/base\n"
    foreach {case report} $copies {
        set kind [expr {[string match *.log $report] ? "logs" : "reports"}]
        append recipe "\tcp [file join $cases $case] \$(WORK_HOME)/$kind/ihp-sg13g2/tutqo_seq/base/$report\n"
    }
    append recipe "\texit $status\n"
    set handle [open [file join $home Makefile] w]
    puts -nonewline $handle $recipe
    close $handle

    set saved {}
    foreach name {FLOW_HOME SIGNOFF_DIR} {
        lappend saved [expr {[info exists env($name)] ? $env($name) : ""}]
    }
    set env(FLOW_HOME) $home
    set env(SIGNOFF_DIR) [file join $scratch run]
    set out [file join $scratch out.txt]
    set err [file join $scratch err.txt]
    set code [catch {exec tclsh $runner > $out 2> $err}]
    foreach name {FLOW_HOME SIGNOFF_DIR} value $saved {
        if {$value eq ""} {unset env($name)} else {set env($name) $value}
    }
    set result [list $code]
    foreach path [list $out $err] {
        set handle [open $path]
        lappend result [string trim [read $handle]]
        close $handle
    }
    return $result
}

set reports {flow_corners.rpt 6_corners.rpt flow_finish.rpt 6_finish.rpt
    flow_route.log 5_2_route.log flow_route_drc.rpt 5_route_drc.rpt}
lassign [stand_in $reports] code out err
check "script exits 0 on good reports" {set code} 0
check "script prints exactly the three figures" {set out} "slack_slow_ns = -0.1375\nslack_fast_ns = 0.0612\nroute_violations = 3"
check "script writes the run into SIGNOFF_DIR" {file exists [file join $scratch run config.mk]} 1
lassign [stand_in $reports 2] code out err
check "script fails when the flow fails" {list $code $out} {1 {}}
check "the flow's failure is named" {string match "flow: the flow failed*" $err} 1
lassign [stand_in [lrange $reports 2 end]] code out err
check "script fails on a missing corner report" {list $code $out} {1 {}}
check "the missing report is named" {string match "flow: no report *6_corners.rpt" $err} 1
lassign [stand_in [lreplace $reports 0 0 flow_corners_garbled.rpt]] code out err
check "script fails on a garbled corner report" {list $code $out} {1 {}}
lassign [stand_in [lrange $reports 0 end-2]] code out err
check "script fails without a DRC report" {list $code $out} {1 {}}
check "the missing DRC report is named" {string match "flow: no report *5_route_drc.rpt" $err} 1

puts "flow: $passed passed, $failed failed"
exit [expr {$failed > 0}]
