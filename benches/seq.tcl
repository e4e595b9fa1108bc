set root [file dirname [file dirname [file normalize [info script]]]]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set folder [file join $env(SIGNOFF_DIR) seq]
} else {
    set folder [file join $root build seq]
}
file mkdir $folder

set rtl [file join $root rtl tutqo_seq.sv]
set status 0

proc complain {message} {
    global status
    puts stderr "seq: $message"
    set status 1
}

foreach {bench figure} {tb_tutqo_seq failures reset_test reset_unknowns} {
    set source [file join $root tests seq $bench.sv]
    set image [file join $folder $bench.vvp]
    set log [file join $folder $bench.log]
    file delete -force $image $log

    # compile
    if {[catch {exec iverilog -g2012 -o $image $source $rtl 2>@1} output]} {
        complain "$bench did not compile: $output"
        continue
    }

    # simulate
    set failed [catch {exec vvp -N $image 2>@1} output]
    set handle [open $log w]
    puts $handle $output
    close $handle
    if {$failed} {
        complain "$bench simulation failed, see $log"
        continue
    }

    # Take the figure only from a line that holds nothing else, and exactly once.
    set values {}
    set garbled 0
    foreach line [split $output \n] {
        if {[regexp "^$figure\\s*=" $line]} {
            if {[regexp "^$figure = (\[0-9\]+)\$" $line -> value]} {
                lappend values $value
            } else {
                set garbled 1
            }
        }
    }
    if {$garbled || [llength $values] != 1} {
        complain "$bench printed no single well-formed '$figure = N' line, see $log"
        continue
    }
    puts "$figure = [lindex $values 0]"
}

exit $status
