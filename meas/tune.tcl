# tune bench figures from the eight runs that the deck wrote
source [file join [file dirname [info script]] wave.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "tune: SIGNOFF_DIR must be set"
    exit 1
}
if {[catch {
    set points [dict create]
    foreach code {0 1 2 3} {
        foreach end {2 9} {
            set data [wave::read [file join $env(SIGNOFF_DIR) tune_$code$end.dat]]
            dict set points $code$end [wave::tune_point $data]
        }
    }
    set figures [wave::tune_figures $points]
} message]} {
    puts stderr "tune: $message"
    exit 1
}
dict for {key point} $points {
    puts [format "f_ghz_%s = %.6g" $key [dict get $point f_ghz]]
    puts [format "vpp_%s = %.4g" $key [dict get $point vpp]]
}
foreach name {fmin_ghz fmax_ghz overlap_mhz out_vpp} {
    puts [format "%s = %.6g" $name [dict get $figures $name]]
}
