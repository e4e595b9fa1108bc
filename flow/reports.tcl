namespace eval flowrpt {
    variable number {^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$}
}

# the text of a report that must exist
proc flowrpt::read {path} {
    if {![file isfile $path]} {
        error "flow: no report $path"
    }
    set handle [open $path]
    set text [::read $handle]
    close $handle
    return $text
}

# sections of a report written by the flow's report_puts: a line of '=',
# the title, a line of '-', then the body up to the next line of '='
proc flowrpt::sections {path} {
    set lines [split [flowrpt::read $path] \n]
    set result [dict create]
    set count [llength $lines]
    for {set i 0} {$i < $count} {incr i} {
        if {![regexp {^=+$} [lindex $lines $i]]} {continue}
        set title [string trim [lindex $lines [expr {$i + 1}]]]
        if {![regexp {^-+$} [lindex $lines [expr {$i + 2}]]] || $title eq ""} {
            error "flow: $path: section at line [expr {$i + 1}] has no title between '=' and '-' lines"
        }
        if {[dict exists $result $title]} {
            error "flow: $path: section '$title' appears twice"
        }
        set body {}
        for {set j [expr {$i + 3}]} {$j < $count && ![regexp {^=+$} [lindex $lines $j]]} {incr j} {
            lappend body [lindex $lines $j]
        }
        dict set result $title $body
        set i [expr {$j - 1}]
    }
    return $result
}

proc flowrpt::section {sections path title} {
    if {![dict exists $sections $title]} {
        error "flow: $path: no section '$title'"
    }
    return [dict get $sections $title]
}

# worst slack over the path groups of one report_checks -format slack_only
proc flowrpt::group_slack {body where} {
    variable number
    set rows {}
    set header 0
    foreach line $body {
        set line [string trim $line]
        if {$line eq ""} {continue}
        if {!$header} {
            if {![regexp {^Group\s+Slack$} $line]} {
                error "flow: $where: '$line' where the 'Group Slack' header belongs"
            }
            set header 1
            continue
        }
        if {[regexp {^-+$} $line]} {continue}
        set value [lindex [regexp -all -inline {\S+} $line] end]
        if {[llength [regexp -all -inline {\S+} $line]] < 2 || ![regexp $number $value]} {
            error "flow: $where: cannot read a group's slack from '$line'"
        }
        lappend rows $value
    }
    if {[llength $rows] == 0} {
        error "flow: $where: no path group"
    }
    return [tcl::mathfunc::min {*}$rows]
}

# {corner {max SETUP min HOLD} ...}: the worst late (setup, recovery,
# output) and early (hold, removal) slack at each corner
proc flowrpt::corner_slack {path corners} {
    set sections [flowrpt::sections $path]
    set result [dict create]
    foreach corner $corners {
        foreach delay {max min} {
            set title "$corner report_checks -path_delay $delay"
            set body [flowrpt::section $sections $path $title]
            dict set result $corner $delay [flowrpt::group_slack $body "$path, '$title'"]
        }
    }
    return $result
}

# the worst of setup and hold at one corner
proc flowrpt::worst {slack corner} {
    return [expr {min([dict get $slack $corner max], [dict get $slack $corner min])}]
}

# the worst setup slack over all corners in the flow's final report
proc flowrpt::finish_slack {path} {
    variable number
    set title "finish report_worst_slack"
    set body [flowrpt::section [flowrpt::sections $path] $path $title]
    set values {}
    foreach line $body {
        if {[regexp {^worst slack max (\S+)$} [string trim $line] -> value]} {
            if {![regexp $number $value]} {
                error "flow: $path, '$title': cannot read '$value' as a slack"
            }
            lappend values $value
        }
    }
    if {[llength $values] != 1} {
        error "flow: $path, '$title': [llength $values] 'worst slack max' lines, not 1"
    }
    return [lindex $values 0]
}

# the corners' setup slack against the final report's, which is printed to
# two decimals
proc flowrpt::agrees {slack finish} {
    set worst [tcl::mathfunc::min {*}[lmap corner [dict keys $slack] {dict get $slack $corner max}]]
    if {abs($worst - $finish) > 0.006} {
        error "flow: the corners' worst setup slack $worst ns disagrees with the final report's $finish ns"
    }
    return $worst
}

# violations after detailed routing: the router's last count in its log,
# which must match the entries of its DRC report
proc flowrpt::route_violations {log drc} {
    set counts [regexp -all -inline -line {\[INFO DRT-0199\]\s+Number of violations = (\S+)\.$} [flowrpt::read $log]]
    if {[llength $counts] == 0} {
        error "flow: $log: no 'Number of violations' line of the detailed router"
    }
    set count [lindex $counts end]
    if {![string is digit -strict $count]} {
        error "flow: $log: cannot read '$count' as a violation count"
    }
    set entries [regexp -all -line {^violation type:} [flowrpt::read $drc]]
    if {$entries != $count} {
        error "flow: $drc lists $entries violations where $log counts $count"
    }
    return [scan $count %d]
}
