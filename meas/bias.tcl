# bias bench figures from the reference that the deck wrote
source [file join [file dirname [info script]] wave.tcl]

namespace eval bias {}

# settling of vref after en rises: the final value is the mean over the last
# nanosecond, and the settling time runs from the rise of en to the last
# time vref is more than 1% off that value
proc bias::figures {data vdd} {
    set t [wave::time $data]
    set en [wave::column $data en]
    set vref [wave::column $data vref]
    set half [expr {$vdd / 2.0}]

    set rises [wave::crossings $t $en $half rise]
    if {![llength $rises]} {
        error "en never rises through [format %.4g $half] V"
    }
    set ten [lindex $rises 0]
    set falls [wave::crossings $t $en $half fall $ten]
    if {[llength $falls]} {
        error "en falls again at [lindex $falls 0] after rising at $ten"
    }
    set tend [lindex $t end]
    set tstart [expr {$tend - 1e-9}]
    if {$tstart < $ten} {
        error "the run ends [format %.3g [expr {($tend - $ten) * 1e9}]] ns after en rises, under the nanosecond that the final value needs"
    }
    set final [wave::mean $t $vref $tstart $tend]
    if {$final <= 0} {
        error "vref averages [format %.4g $final] V over the last nanosecond"
    }

    set band [expr {0.01 * $final}]
    set offsets [lmap value $vref {expr {abs($value - $final)}}]
    if {[lindex $offsets end] > $band} {
        error "vref ends [format %.3g [expr {100.0 * [lindex $offsets end] / $final}]]% off its final value"
    }
    set settles [wave::crossings $t $offsets $band fall $ten]
    if {[llength $settles]} {
        set tsettle [lindex $settles end]
    } elseif {[wave::at $t $offsets $ten] <= $band} {
        set tsettle $ten
    } else {
        error "vref never comes within 1% of its final value after en rises"
    }
    if {$tsettle > $tstart} {
        error "vref comes within 1% of its final value only at $tsettle, inside the last nanosecond that sets it"
    }
    return [dict create \
        vref_settle_ns [expr {($tsettle - $ten) * 1e9}] \
        vref_final_mv [expr {$final * 1e3}]]
}

if {[file normalize [info script]] eq [file normalize $argv0]} {
    if {![info exists env(SIGNOFF_DIR)] || ![info exists env(SIGNOFF_VDD)]} {
        puts stderr "bias: SIGNOFF_DIR and SIGNOFF_VDD must be set"
        exit 1
    }
    if {[catch {
        set data [wave::read [file join $env(SIGNOFF_DIR) bias.dat]]
        set figures [bias::figures $data $env(SIGNOFF_VDD)]
    } message]} {
        puts stderr "bias: $message"
        exit 1
    }
    foreach name {vref_settle_ns vref_final_mv} {
        puts [format "%s = %.6g" $name [dict get $figures $name]]
    }
}
