# worst slack of each path group at each corner, late and early
set filename [file join $::env(REPORTS_DIR) 6_corners.rpt]
set handle [open $filename w]
close $handle
foreach corner $::env(CORNERS) {
    foreach delay {max min} {
        set handle [open $filename a]
        puts $handle "\n=========================================================================="
        puts $handle "$corner report_checks -path_delay $delay"
        puts $handle "--------------------------------------------------------------------------"
        close $handle
        report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $filename
    }
}
