# merges the parallel fingers of every MOS in an extracted netlist
# usage: tclsh layout/merge_fingers.tcl IN OUT
# Fingers on the same four nets with the same model and length become one
# device with the summed width, areas and perimeters and ng counting them.
# Magic extracts each varactor finger apart, which slows every transient by
# about 1.7 times without changing the circuit.

proc merge_fingers {text} {
    # join continuation lines
    set lines {}
    foreach line [split $text \n] {
        if {[string match "+*" $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set out {}
    set groups [dict create]
    set order {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set model [string tolower [lindex $words 5]]
        if {![string match -nocase x* [lindex $words 0]] || ![string match sg13_*mos $model]} {
            lappend out $line
            continue
        }
        set nets [lrange $words 1 4]
        set sums [dict create w 0.0 as 0.0 ad 0.0 ps 0.0 pd 0.0]
        set rest {}
        set count 1
        foreach pair [lrange $words 6 end] {
            if {![regexp {^([A-Za-z_]+)=(\S+)$} $pair -> key value]} {
                error "merge: cannot read '$pair' in: $line"
            }
            set key [string tolower $key]
            if {$key eq "ng"} {
                set count $value
            } elseif {[dict exists $sums $key]} {
                dict set sums $key [number $value $line]
            } else {
                lappend rest $key=$value
            }
        }
        set group [list $model $nets [lsort $rest]]
        if {![dict exists $groups $group]} {
            dict set groups $group [dict create name [lindex $words 0] count 0 w 0.0 as 0.0 ad 0.0 ps 0.0 pd 0.0]
            lappend order $group
            lappend out [list MERGED $group]
        }
        set entry [dict get $groups $group]
        dict incr entry count $count
        foreach key {w as ad ps pd} {
            dict set entry $key [expr {[dict get $entry $key] + [dict get $sums $key]}]
        }
        dict set groups $group $entry
    }

    set result {}
    foreach line $out {
        if {[llength $line] == 2 && [lindex $line 0] eq "MERGED"} {
            set group [lindex $line 1]
            lassign $group model nets rest
            set entry [dict get $groups $group]
            set words [list [dict get $entry name] {*}$nets $model]
            foreach key {w as ad ps pd} {
                lappend words [format "%s=%.6g" $key [dict get $entry $key]]
            }
            lappend words ng=[dict get $entry count] {*}$rest
            lappend result [join $words " "]
        } else {
            lappend result $line
        }
    }
    return [join $result \n]
}

# a SPICE number with an optional scale letter
proc number {text line} {
    array set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    if {![regexp -nocase {^([-+0-9.eE]+?)(meg|[fpnumkg])?$} $text -> mantissa unit]
        || ![string is double -strict $mantissa]} {
        error "merge: '$text' is not a number in: $line"
    }
    if {$unit eq ""} {
        return $mantissa
    }
    return [expr {$mantissa * $scale([string tolower $unit])}]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    lassign $argv source target
    if {$source eq "" || $target eq ""} {
        puts stderr "usage: tclsh layout/merge_fingers.tcl IN OUT"
        exit 1
    }
    if {[catch {
        set handle [open $source r]
        set text [read $handle]
        close $handle
        set merged [merge_fingers $text]
    } message]} {
        puts stderr $message
        exit 1
    }
    set handle [open $target w]
    puts -nonewline $handle $merged
    close $handle
}
