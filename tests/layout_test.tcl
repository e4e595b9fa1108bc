# tests of the finger merge on small netlists with known answers
source [file join [file dirname [info script]] .. layout merge_fingers.tcl]

set here [file dirname [file normalize [info script]]]
source [file join [file dirname [info script]] check.tcl]

proc slurp {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc device {text name} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $name} {
            return $line
        }
    }
    error "no device $name"
}

proc value {line key} {
    foreach pair [lrange $line 6 end] {
        if {[regexp "^$key=(.*)\$" $pair -> value]} {
            return $value
        }
    }
    error "no $key"
}

set merged [merge_fingers [slurp [file join $here cases fingers.spice]]]
set first [device $merged X0]
check "three fingers on one gate become ng=3" {value $first ng} 3
check "widths add" {value $first w} 6e-06
check "drain areas add, the continued line included" {value $first ad} 1.44e-12
check "source area kept where one finger holds it" {value $first as} 3e-12
check "the other gate stays apart" {value [device $merged X1] ng} 1
check "another length stays apart" {value [device $merged X4] l} 0.13u
check "merged fingers leave no device behind" {llength [lsearch -all -regexp [split $merged \n] {^X[23] }]} 0
check "bipolar and capacitor untouched" {list [device $merged Xq1] [device $merged Cw0]} {{Xq1 a b c vss npn13g2 nx=2} {Cw0 a vss 1.5e-15}}
fails "garbled area" {merge_fingers [slurp [file join $here cases fingers_garbled.spice]]} "*'three' is not a number*"

set script [file join $here .. layout merge_fingers.tcl]
fails "missing netlist" {exec tclsh $script [file join $here cases none.spice] [file join [pwd] build merged.spice]} "*no such file*"

puts "layout: $passed passed, $failed failed"
exit [expr {$failed > 0}]
