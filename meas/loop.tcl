# loop bench figures: the detector settled before the step of IBIAS, and its
# response after it
source [file join [file dirname [info script]] wave.tcl]

namespace eval loop {}

# means of consecutive windows of the given width from from, as far as to
proc loop::windows {t v from to width} {
    set means {}
    for {set k 0} {$from + ($k + 1) * $width <= $to + 1e-15} {incr k} {
        set start [expr {$from + $k * $width}]
        lappend means [wave::mean $t $v $start [expr {$start + $width}]]
    }
    return $means
}

# figures from det, vref (both against dref) and ibias; the step is where
# ibias has moved 5% of the way from its first to its last value, and every
# average is over 0.5 ns windows counted from it
proc loop::figures {data} {
    set t [wave::time $data]
    set det [wave::column $data det]
    set vref [wave::column $data vref]
    set ibias [wave::column $data ibias]
    set width 0.5e-9

    set first [lindex $ibias 0]
    set last [lindex $ibias end]
    if {abs($last - $first) < 0.01 * abs($first)} {
        error "ibias does not step: [format %.4g $first] A at the start, [format %.4g $last] A at the end"
    }
    set direction [expr {$last > $first ? 1 : -1}]
    set edge [expr {$direction > 0 ? "rise" : "fall"}]
    set tstep [wave::first_crossing $t $ibias [expr {$first + 0.05 * ($last - $first)}] $edge]
    set tend [lindex $t end]
    if {$tend - $tstep < 4e-9} {
        error "the run ends [format %.3g [expr {($tend - $tstep) * 1e9}]] ns after the step, under the 4 ns that the final value needs"
    }

    # how long the detector had held within 2% of vref before the step
    set held 0
    set offset {}
    for {set k 1} {$tstep - $k * $width >= [lindex $t 0]} {incr k} {
        set start [expr {$tstep - $k * $width}]
        set stop [expr {$start + $width}]
        set reference [wave::mean $t $vref $start $stop]
        if {$reference <= 0} {
            error "vref averages [format %.4g $reference] V from [format %.4g $start] s"
        }
        set offset [expr {([wave::mean $t $det $start $stop] - $reference) / $reference}]
        if {abs($offset) > 0.02} {
            break
        }
        set held $k
    }
    set settled_before [expr {$held * $width}]
    if {$held < 4} {
        if {$held == $k - 1 && abs($offset) > 0.02} {
            error [format "the detector is %.1f%% off vref %.1f ns before the step at %.2f ns, so it held within 2%% for only %.1f ns of the 2 ns needed" \
                [expr {100.0 * $offset}] [expr {$k * $width * 1e9}] [expr {$tstep * 1e9}] [expr {$settled_before * 1e9}]]
        }
        error [format "the trace holds only %.1f ns before the step at %.2f ns, under the 2 ns needed" \
            [expr {$settled_before * 1e9}] [expr {$tstep * 1e9}]]
    }

    set before [wave::mean $t $det [expr {$tstep - 2e-9}] $tstep]
    set final [wave::mean $t $det [expr {$tend - 2e-9}] $tend]
    set step [expr {$final - $before}]
    if {$direction * $step < 0} {
        error [format "the detector moves by %.2f mV, against the step of ibias" [expr {$step * 1e3}]]
    }
    if {abs($step) < 1e-3} {
        error [format "the detector steps by only %.3f mV, under 1 mV" [expr {$step * 1e3}]]
    }

    # overshoot beyond the final value, in the step's direction, up to the
    # two nanoseconds that make the final value
    set after [loop::windows $t $det $tstep $tend $width]
    set peak 0.0
    foreach mean [loop::windows $t $det $tstep [expr {$tend - 2e-9}] $width] {
        set beyond [expr {$direction * ($mean - $final)}]
        if {$beyond > $peak} {
            set peak $beyond
        }
    }

    # settled once every later window lies within 2% of the final value
    set outside -1
    set index 0
    foreach mean $after {
        if {abs($mean - $final) > 0.02 * abs($final)} {
            set outside $index
        }
        incr index
    }
    set ending [wave::mean $t $det [expr {$tend - $width}] $tend]
    if {$outside == [llength $after] - 1 || abs($ending - $final) > 0.02 * abs($final)} {
        error [format "the detector is still more than 2%% off its final %.1f mV at the end of the run" [expr {$final * 1e3}]]
    }

    return [dict create \
        step_ns [expr {$tstep * 1e9}] \
        settled_before_step_ns [expr {$settled_before * 1e9}] \
        overshoot_pct [expr {100.0 * $peak / abs($step)}] \
        step_mv [expr {$step * 1e3}] \
        settled_ns [expr {($outside + 1) * $width * 1e9}] \
        det_before_mv [expr {$before * 1e3}] \
        det_final_mv [expr {$final * 1e3}]]
}

if {[file normalize [info script]] eq [file normalize $argv0]} {
    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "loop: SIGNOFF_DIR must be set"
        exit 1
    }
    if {[catch {
        set data [wave::read [file join $env(SIGNOFF_DIR) loop.dat]]
        set figures [loop::figures $data]
    } message]} {
        puts stderr "loop: $message"
        exit 1
    }
    foreach name {step_ns settled_before_step_ns overshoot_pct step_mv settled_ns det_before_mv det_final_mv} {
        puts [format "%s = %.6g" $name [dict get $figures $name]]
    }
}
