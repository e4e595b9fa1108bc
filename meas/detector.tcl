# detector bench figures from the fine ramp that the deck wrote
source [file join [file dirname [info script]] wave.tcl]

namespace eval detector {}

# peak of a sampled tone, refined by a parabola through the largest sample
# and its neighbours
proc detector::peak {t v first last sign} {
    set best $first
    for {set i $first} {$i <= $last} {incr i} {
        if {$sign * [lindex $v $i] > $sign * [lindex $v $best]} {
            set best $i
        }
    }
    if {$best == $first || $best == $last} {
        return [expr {$sign * [lindex $v $best]}]
    }
    set t0 [lindex $t [expr {$best - 1}]]
    set t1 [lindex $t $best]
    set t2 [lindex $t [expr {$best + 1}]]
    set y0 [expr {$sign * [lindex $v [expr {$best - 1}]]}]
    set y1 [expr {$sign * [lindex $v $best]}]
    set y2 [expr {$sign * [lindex $v [expr {$best + 1}]]}]
    set slope01 [expr {($y1 - $y0) / ($t1 - $t0)}]
    set slope12 [expr {($y2 - $y1) / ($t2 - $t1)}]
    set curve [expr {($slope12 - $slope01) / ($t2 - $t0)}]
    if {$curve >= 0} {
        return $y1
    }
    set top [expr {($t0 + $t1) / 2.0 - $slope01 / (2.0 * $curve)}]
    return [expr {$y1 + $slope01 * ($top - $t1) + $curve * ($top - $t0) * ($top - $t1)}]
}

# first and last time that the file marks as ramp
proc detector::window {data} {
    set t [wave::time $data]
    set ramp [wave::column $data ramp]
    set inside {}
    foreach ti $t flag $ramp {
        if {$flag > 0.5} {lappend inside $ti}
    }
    if {[llength $inside] < 2} {
        error "the file marks no ramp"
    }
    return [list [lindex $inside 0] [lindex $inside end]]
}

# one row per period of the tone inside the ramp: centre time, amplitude
# (half the peak-to-peak of d) and the mean of det - vref
proc detector::cycles {data} {
    set t [wave::time $data]
    set d [wave::column $data d]
    set det [wave::column $data det]
    set vref [wave::column $data vref]
    lassign [detector::window $data] from to

    set edges [wave::crossings $t $d 0.0 rise $from $to]
    if {[llength $edges] < 3} {
        error "fewer than three periods of the tone in the ramp"
    }
    set rows {}
    set index 0
    set count [llength $t]
    foreach start [lrange $edges 0 end-1] stop [lrange $edges 1 end] {
        while {$index < $count && [lindex $t $index] < $start} {incr index}
        set first $index
        while {$index < $count && [lindex $t $index] <= $stop} {incr index}
        set last [expr {$index - 1}]
        if {$last - $first < 4} {
            error "a period at [format %.4g $start] s holds too few samples"
        }
        set high [detector::peak $t $d $first $last 1]
        set low [expr {-[detector::peak $t $d $first $last -1]}]
        set area 0.0
        for {set i $first} {$i < $last} {incr i} {
            set j [expr {$i + 1}]
            set step [expr {[lindex $t $j] - [lindex $t $i]}]
            set excess0 [expr {[lindex $det $i] - [lindex $vref $i]}]
            set excess1 [expr {[lindex $det $j] - [lindex $vref $j]}]
            set area [expr {$area + $step * ($excess0 + $excess1) / 2.0}]
        }
        set span [expr {[lindex $t $last] - [lindex $t $first]}]
        lappend rows [list [expr {($start + $stop) / 2.0}] [expr {($high - $low) / 2.0}] [expr {$area / $span}]]
    }
    return [list $from $to $rows]
}

# time where ready rises on the ramp and the tone amplitude there
proc detector::rise {data vdd from to rows} {
    set t [wave::time $data]
    set ready [wave::column $data ready]
    set det [wave::column $data det]
    set trip [wave::column $data trip]
    set half [expr {$vdd / 2.0}]

    if {[wave::at $t $ready $from] >= $half} {
        error "ready is already high at the start of the ramp"
    }
    set rises [wave::crossings $t $ready $half rise $from $to]
    if {![llength $rises]} {
        set highest [wave::maximum [lrange $det [lsearch -sorted -real -bisect $t $from] end]]
        error [format "ready never rises on the ramp, with det - dref up to %.1f mV against a trip tap of %.1f mV" \
            [expr {1e3 * $highest}] [expr {1e3 * [wave::at $t $trip $to]}]]
    }
    set tready [lindex $rises 0]
    set falls [wave::crossings $t $ready $half fall $tready $to]
    if {[llength $falls]} {
        error "ready falls again at [lindex $falls 0] on the rising ramp"
    }
    set centres {}
    set amplitudes {}
    foreach row $rows {
        lappend centres [lindex $row 0]
        lappend amplitudes [lindex $row 1]
    }
    if {$tready < [lindex $centres 0] || $tready > [lindex $centres end]} {
        error "ready rises at $tready, outside the measured periods"
    }
    set tripped [wave::at $centres $amplitudes $tready]
    return [list $tready $tripped]
}

# figures of the fine ramp: final amplitude where det - dref first reaches
# vref, trip amplitude where ready rises, and their quotient
proc detector::figures {data vdd} {
    lassign [detector::cycles $data] from to rows
    set t [wave::time $data]
    set det [wave::column $data det]
    set trip [wave::column $data trip]

    set final {}
    set previous {}
    foreach row $rows {
        lassign $row centre amplitude excess
        if {$previous eq {}} {
            if {$excess >= 0} {
                error "det - dref is already over vref at the start of the ramp"
            }
        } elseif {$excess >= 0} {
            lassign $previous centre0 amplitude0 excess0
            set share [expr {-$excess0 / ($excess - $excess0)}]
            set final [expr {$amplitude0 + $share * ($amplitude - $amplitude0)}]
            set tfinal [expr {$centre0 + $share * ($centre - $centre0)}]
            break
        }
        set previous $row
    }
    if {$final eq {}} {
        error "det - dref never reaches vref in the ramp"
    }

    lassign [detector::rise $data $vdd $from $to $rows] tready tripped

    return [dict create \
        trip_ratio [expr {$tripped / $final}] \
        final_amp_v $final \
        trip_amp_v $tripped \
        ramp_low [expr {[lindex $rows 0 1] / $final}] \
        ramp_high [expr {[lindex $rows end 1] / $final}] \
        det_trip_mv [expr {1e3 * [wave::at $t $det $tready]}] \
        trip_mv [expr {1e3 * [wave::at $t $trip $tready]}] \
        vref_mv [expr {1e3 * [wave::at $t [wave::column $data vref] $tfinal]}]]
}

# static trip: amplitude where ready rises on the slow ramp over the final
# amplitude of the fine ramp, with the slow ramp's rate in % of the final
# amplitude a nanosecond
proc detector::static_figures {data vdd final} {
    lassign [detector::cycles $data] from to rows
    lassign [detector::rise $data $vdd $from $to $rows] tready tripped
    lassign [lindex $rows 0] start low
    lassign [lindex $rows end] stop high
    return [dict create \
        static_trip_ratio [expr {$tripped / $final}] \
        static_trip_amp_v $tripped \
        static_rate_pct_per_ns [expr {1e-7 * ($high - $low) / ($stop - $start) / $final}]]
}

# largest excursion of vref from its mean over the ramp, in % of the mean
proc detector::vref_move {data} {
    set t [wave::time $data]
    set vref [wave::column $data vref]
    lassign [detector::window $data] from to
    set mean [wave::mean $t $vref $from $to]
    if {$mean <= 0} {
        error "vref averages [format %.4g $mean] V over the ramp"
    }
    set largest 0.0
    foreach ti $t value $vref {
        if {$ti >= $from && $ti <= $to && abs($value - $mean) > $largest} {
            set largest [expr {abs($value - $mean)}]
        }
    }
    return [expr {100.0 * $largest / $mean}]
}

if {[file normalize [info script]] eq [file normalize $argv0]} {
    if {![info exists env(SIGNOFF_DIR)] || ![info exists env(SIGNOFF_VDD)]} {
        puts stderr "detector: SIGNOFF_DIR and SIGNOFF_VDD must be set"
        exit 1
    }
    if {[catch {
        set data [wave::read [file join $env(SIGNOFF_DIR) detector.dat]]
        set figures [detector::figures $data $env(SIGNOFF_VDD)]
        set slow [wave::read [file join $env(SIGNOFF_DIR) detector_static.dat]]
        set figures [dict merge $figures [detector::static_figures $slow $env(SIGNOFF_VDD) [dict get $figures final_amp_v]]]

        # each ramp against its own mean, the larger excursion kept
        dict set figures vref_move_pct [expr {max([detector::vref_move $data], [detector::vref_move $slow])}]
    } message]} {
        puts stderr "detector: $message"
        exit 1
    }
    foreach name {trip_ratio final_amp_v trip_amp_v ramp_low ramp_high det_trip_mv trip_mv vref_mv
        static_trip_ratio static_trip_amp_v static_rate_pct_per_ns vref_move_pct} {
        puts [format "%s = %.6g" $name [dict get $figures $name]]
    }
}
