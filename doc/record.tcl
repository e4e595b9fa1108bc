# writes a record of a signoff sim run as reStructuredText
# usage: tclsh doc/record.tcl OUT TITLE COMMAND [runs]
# OUT is the --out folder of the run, COMMAND the make target that made it;
# the intro comes from runs/NAME.txt, NAME being the title in lower case with
# underscores; with "runs" the per-run figures are pivoted, a run a line

package require csv

lassign $argv out title command layout
if {$out eq "" || $title eq "" || $command eq ""} {
    puts stderr "usage: tclsh doc/record.tcl OUT TITLE COMMAND \[runs\]"
    exit 1
}
set spec [file join $out spec]
set name [string map {" " _} [string tolower $title]]
set intro [file join [file dirname [info script]] .. runs $name.txt]
foreach path [list [file join $spec table.md] [file join $spec values.csv] $intro] {
    if {![file readable $path]} {
        puts stderr "record: no file $path"
        exit 1
    }
}

proc slurp {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc cells {line} {
    set line [string trim $line]
    if {![string match "|*|" $line]} {
        error "record: not a table line: $line"
    }
    return [lmap cell [split [string range $line 1 end-1] |] {string trim $cell}]
}

proc list_table {header rows} {
    set text ".. list-table::\n   :header-rows: 1\n\n"
    foreach row [linsert $rows 0 $header] {
        set first 1
        foreach cell $row {
            if {$cell eq ""} {set cell "--"}
            append text [expr {$first ? "   * - " : "     - "}] $cell "\n"
            set first 0
        }
    }
    return $text
}

# summary from the table that signoff left
set lines [split [string trim [slurp [file join $spec table.md]]] \n]
if {[llength $lines] < 3} {
    puts stderr "record: the table of $out has no rows"
    exit 1
}
set header [cells [lindex $lines 0]]
set summary {}
foreach line [lrange $lines 2 end] {
    lappend summary [cells $line]
}

# every value, by run
set values [dict create]
set netlists {}
set rows {}
set first 1
foreach line [split [string trim [slurp [file join $spec values.csv]]] \n] {
    set fields [csv::split $line]
    if {$first} {
        if {$fields ne {row where value unit netlist}} {
            puts stderr "record: values.csv has the columns $fields"
            exit 1
        }
        set first 0
        continue
    }
    lassign $fields row where value unit netlist
    dict set values $where $row $value
    if {$row ni $rows} {lappend rows $row}
    if {$netlist ni $netlists} {lappend netlists $netlist}
}

# runs that gave no value, with the last word of their logs
set silent {}
foreach folder [lsort [glob -nocomplain -type d [file join $spec * *]]] {
    set where [string map {_temp_ " temp=" _sample_ " sample " _vdd_ " vdd="} [file tail $folder]]
    set bench [file tail [file dirname $folder]]
    set found 0
    dict for {key unused} $values {
        if {[string match "$where*" $key]} {set found 1}
    }
    if {$found} continue
    set reason "no figure"
    foreach log {post.log run.log} {
        set path [file join $folder $log]
        if {[file readable $path]} {
            foreach line [split [slurp $path] \n] {
                if {[regexp -nocase {error|exited|stopped|no .* crossing|still moves|falls again} $line]} {
                    set reason [string trim $line]
                }
            }
        }
    }
    lappend silent [list $bench $where $reason]
}

set commit [exec git rev-parse --short HEAD]
set rule [string repeat = [string length $title]]
puts "$title\n$rule\n"
puts [string trim [slurp $intro]]
puts ""
if {[llength $netlists]} {
    set source "on the [join $netlists { and }] netlist"
} else {
    set source "where no run gave a value"
}
puts "The figures below come from ``$command`` at commit $commit, $source,\
    as signoff sim left them in [file tail $out]/spec."
puts ""
puts "Summary\n-------\n"
puts [list_table $header $summary]
if {[llength $silent]} {
    puts "Runs with no figure\n-------------------\n"
    puts [list_table {Bench Run Reason} $silent]
}
puts "Every run\n---------\n"
set table {}
if {$layout eq "runs"} {
    dict for {where figures} $values {
        set line [list $where]
        foreach row $rows {
            lappend line [expr {[dict exists $figures $row] ? [dict get $figures $row] : ""}]
        }
        lappend table $line
    }
    puts [list_table [linsert $rows 0 Run] $table]
} else {
    dict for {where figures} $values {
        dict for {row value} $figures {
            lappend table [list $row $where $value]
        }
    }
    puts [list_table {Row Run Value} [lsort -index 0 $table]]
}
