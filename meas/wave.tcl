# waveform measurements for the tutqo benches

namespace eval wave {}

# table written by ngspice wrdata with wr_singlescale and wr_vecnames
proc wave::read {path} {
    if {![file readable $path]} {
        error "wave: no waveform file $path"
    }
    set f [open $path r]
    set lines [split [string trim [::read $f]] "\n"]
    close $f
    if {[llength $lines] < 3} {
        error "wave: $path holds no data"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2 || [string is double -strict [lindex $names 0]]} {
        error "wave: $path has no header line of names"
    }
    set width [llength $names]
    foreach name $names {
        set column($name) {}
    }
    set row 1
    set last -Inf
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "wave: $path line $row has [llength $fields] fields, not $width"
        }
        foreach name $names value $fields {
            if {![string is double -strict $value]} {
                error "wave: $path line $row: '$value' is not a number"
            }
            lappend column($name) $value
        }
        set time [lindex $fields 0]
        if {$time < $last} {
            error "wave: $path line $row: time runs backwards"
        }
        set last $time
    }
    set data [dict create names $names]
    foreach name $names {
        dict set data column [string tolower $name] $column($name)
    }
    return $data
}

proc wave::column {data name} {
    set key [string tolower $name]
    if {![dict exists $data column $key]} {
        error "wave: no column $name"
    }
    return [dict get $data column $key]
}

proc wave::time {data} {
    return [wave::column $data [lindex [dict get $data names] 0]]
}

# level crossings in a window, linearly interpolated
proc wave::crossings {t v level edge {from -Inf} {to Inf}} {
    set times {}
    set t0 [lindex $t 0]
    set v0 [lindex $v 0]
    foreach t1 [lrange $t 1 end] v1 [lrange $v 1 end] {
        if {$t1 >= $from && $t0 <= $to} {
            set up [expr {$v0 < $level && $v1 >= $level}]
            set down [expr {$v0 > $level && $v1 <= $level}]
            if {($edge eq "rise" && $up) || ($edge eq "fall" && $down)} {
                set tc [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
                if {$tc >= $from && $tc <= $to} {
                    lappend times $tc
                }
            }
        }
        set t0 $t1
        set v0 $v1
    }
    return $times
}

proc wave::first_crossing {t v level edge {from -Inf} {to Inf}} {
    set times [wave::crossings $t $v $level $edge $from $to]
    if {![llength $times]} {
        error "wave: no $edge crossing of $level after $from"
    }
    return [lindex $times 0]
}

proc wave::at {t v when} {
    set t0 [lindex $t 0]
    set v0 [lindex $v 0]
    if {$when < $t0 || $when > [lindex $t end]} {
        error "wave: time $when lies outside the trace"
    }
    foreach t1 [lrange $t 1 end] v1 [lrange $v 1 end] {
        if {$t1 >= $when} {
            if {$t1 == $t0} {
                return $v1
            }
            return [expr {$v0 + ($when - $t0) * ($v1 - $v0) / ($t1 - $t0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $v0
}

# value between samples i and i + 1, linearly interpolated
proc wave::between {t v i when} {
    set last [expr {[llength $t] - 1}]
    if {$i >= $last} {
        return [lindex $v $last]
    }
    set t0 [lindex $t $i]
    set t1 [lindex $t [expr {$i + 1}]]
    set v0 [lindex $v $i]
    set v1 [lindex $v [expr {$i + 1}]]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($when - $t0) * ($v1 - $v0) / ($t1 - $t0)}]
}

# time average over a window, trapezoidal between samples
proc wave::mean {t v from to} {
    if {!($to > $from)} {
        error "wave: empty window from $from to $to"
    }
    if {$from < [lindex $t 0] || $to > [lindex $t end]} {
        error "wave: the window from $from to $to lies outside the trace"
    }
    set count [llength $t]
    set i [expr {max(0, [lsearch -sorted -real -bisect $t $from])}]
    set before $from
    set value [wave::between $t $v $i $from]
    set area 0.0
    incr i
    while {$i < $count && [lindex $t $i] < $to} {
        set now [lindex $t $i]
        set next [lindex $v $i]
        set area [expr {$area + ($now - $before) * ($next + $value) / 2.0}]
        set before $now
        set value $next
        incr i
    }
    set last [wave::between $t $v [expr {$i - 1}] $to]
    set area [expr {$area + ($to - $before) * ($last + $value) / 2.0}]
    return [expr {$area / ($to - $from)}]
}

# half the peak-to-peak swing of every window of the given width, stepped
# by step from from until a window would pass to
proc wave::amplitudes {t v from to width step} {
    set count [llength $t]
    set result {}
    for {set start $from} {$start + $width <= $to} {set start [expr {$start + $step}]} {
        set stop [expr {$start + $width}]
        set i [expr {max(0, [lsearch -sorted -real -bisect $t $start])}]
        if {[lindex $t $i] < $start} {incr i}
        set high -Inf
        set low Inf
        set points 0
        while {$i < $count && [lindex $t $i] <= $stop} {
            set value [lindex $v $i]
            if {$value > $high} {set high $value}
            if {$value < $low} {set low $value}
            incr points
            incr i
        }
        if {$points < 2} {
            error "wave: fewer than two points between $start and $stop"
        }
        lappend result [expr {($high - $low) / 2.0}]
    }
    if {![llength $result]} {
        error "wave: no full window of [format %.4g $width] s between $from and $to"
    }
    return $result
}

# half the peak-to-peak swing in a window
proc wave::amplitude {t v from to} {
    set high -Inf
    set low Inf
    set count 0
    foreach ti $t vi $v {
        if {$ti >= $from && $ti <= $to} {
            if {$vi > $high} {set high $vi}
            if {$vi < $low} {set low $vi}
            incr count
        }
    }
    if {$count < 2} {
        error "wave: fewer than two points between $from and $to"
    }
    return [expr {($high - $low) / 2.0}]
}

# largest magnitude in a window
proc wave::peak {t v from to} {
    set high 0.0
    set count 0
    foreach ti $t vi $v {
        if {$ti >= $from && $ti <= $to} {
            if {abs($vi) > $high} {set high [expr {abs($vi)}]}
            incr count
        }
    }
    if {$count < 2} {
        error "wave: fewer than two points between $from and $to"
    }
    return $high
}

# mean period from rising zero crossings
proc wave::period {t v from to} {
    set times [wave::crossings $t $v 0.0 rise $from $to]
    if {[llength $times] < 3} {
        error "wave: fewer than three rising zero crossings between $from and $to"
    }
    return [expr {([lindex $times end] - [lindex $times 0]) / ([llength $times] - 1)}]
}

# phase of each trace against the first, in degrees within (-180, 180]
proc wave::phases {t traces from to} {
    set reference [lindex $traces 0]
    set period [wave::period $t $reference $from $to]
    set edges [wave::crossings $t $reference 0.0 rise $from $to]
    set result {}
    foreach v $traces {
        set others [wave::crossings $t $v 0.0 rise [expr {$from - $period}] [expr {$to + $period}]]
        if {![llength $others]} {
            error "wave: a trace has no rising zero crossing near the window"
        }
        set cosines 0.0
        set sines 0.0
        foreach edge $edges {
            set best {}
            foreach other $others {
                set lag [expr {$other - $edge}]
                if {$best eq {} || abs($lag) < abs($best)} {
                    set best $lag
                }
            }
            set angle [expr {2.0 * acos(-1) * $best / $period}]
            set cosines [expr {$cosines + cos($angle)}]
            set sines [expr {$sines + sin($angle)}]
        }
        set degrees [expr {atan2($sines, $cosines) * 180.0 / acos(-1)}]
        if {$degrees <= -180.0} {set degrees [expr {$degrees + 360.0}]}
        lappend result $degrees
    }
    return $result
}

# largest phase difference between any two traces
proc wave::spread {phases} {
    set sorted [lsort -real $phases]
    set count [llength $sorted]
    set widest 0.0
    for {set i 0} {$i < $count} {incr i} {
        set a [lindex $sorted $i]
        set b [lindex $sorted [expr {($i + 1) % $count}]]
        set step [expr {$b - $a}]
        if {$i == $count - 1} {set step [expr {$step + 360.0}]}
        if {$step > $widest} {set widest $step}
    }
    if {$count < 2} {
        return 0.0
    }
    return [expr {360.0 - $widest}]
}

proc wave::minimum {values} {
    return [lindex [lsort -real $values] 0]
}

proc wave::maximum {values} {
    return [lindex [lsort -real $values] end]
}

# figures of a macro run: cores d1..d4, en, ready and buf_en at the pins,
# and the loop columns det and vref (det - dref and vset - dref) and i1..i4
# (tail currents); loop "required" refuses a run without them, "optional"
# uses them where they exist and leaves the detector drift to a row
# window "enfall" ends at the last fall of en, "end" at the last sample; the
# wake-up is the last rise of en before the window
# en at the pin falls over about 0.2 ns and the detector collapses on the way,
# so "enfall" ends where en leaves 90% of vdd
proc wave::macro_figures {data vdd window {loop required}} {
    if {$loop ni {required optional}} {
        error "wave: unknown loop columns setting $loop"
    }
    set t [wave::time $data]
    set en [wave::column $data en]
    set ready [wave::column $data ready]
    set cores {}
    foreach k {1 2 3 4} {
        lappend cores [wave::column $data d$k]
    }
    set half [expr {$vdd / 2.0}]

    if {$window eq "enfall"} {
        set falls [wave::crossings $t $en [expr {0.9 * $vdd}] fall]
        if {![llength $falls]} {
            error "wave: en never falls"
        }
        set tend [lindex $falls end]
    } elseif {$window eq "end"} {
        set tend [lindex $t end]
    } else {
        error "wave: unknown window $window"
    }
    set rises [wave::crossings $t $en $half rise -Inf $tend]
    if {![llength $rises]} {
        error "wave: no rise crossing of en before $tend"
    }
    set ten [lindex $rises end]
    set tready [wave::first_crossing $t $ready $half rise $ten]
    if {$tready > $tend} {
        error "wave: ready rises at $tready, after the final window"
    }
    set tstart [expr {$tend - 1e-9}]
    if {$tstart < $tready} {
        error "wave: the final window starts before ready rises"
    }
    set falls [wave::crossings $t $ready $half fall $tready [expr {$tend - 0.1e-9}]]
    if {[llength $falls]} {
        error "wave: ready falls again at [lindex $falls 0] before the end of the final window"
    }

    # the buffer must have been on for a nanosecond before the window opens
    set bufen [wave::column $data buf_en]
    set tbuf [wave::first_crossing $t $bufen $half rise $tready]
    if {$tbuf > $tstart - 1e-9} {
        error "wave: buf_en rises at $tbuf, less than 1 ns before the final window at $tstart"
    }
    set drops [wave::crossings $t $bufen $half fall $tbuf [expr {$tend - 0.1e-9}]]
    if {[llength $drops]} {
        error "wave: buf_en falls at [lindex $drops 0] before the end of the final window"
    }

    set period [wave::period $t [lindex $cores 0] $tstart $tend]
    set phases [wave::phases $t $cores $tstart $tend]

    set finals {}
    set ratios {}
    set envelopes {}
    set lowest {}
    set peak 0.0
    set tpeak {}
    set first [expr {max(0, [lsearch -sorted -real -bisect $t $ten])}]
    if {[lindex $t $first] < $ten} {incr first}
    set last [lsearch -sorted -real -bisect $t $tstart]
    foreach v $cores {
        set final [wave::amplitude $t $v $tstart $tend]
        if {$final <= 0} {
            error "wave: a core has no final amplitude"
        }
        set before [wave::amplitude $t $v [expr {$tready - $period}] $tready]
        lappend finals $final
        lappend ratios [expr {$before / $final}]

        # envelope peak of this core, and where the largest of all lies
        set high 0.0
        for {set i $first} {$i <= $last} {incr i} {
            set value [expr {abs([lindex $v $i])}]
            if {$value > $high} {
                set high $value
                if {$value > $peak} {
                    set peak $value
                    set tpeak [lindex $t $i]
                }
            }
        }
        lappend envelopes [expr {$high / $final}]

        # lowest amplitude a period long after ready, a quarter period apart
        set sliding [wave::amplitudes $t $v $tready $tstart $period [expr {$period / 4.0}]]
        lappend lowest [expr {[wave::minimum $sliding] / $final}]
    }
    if {$tpeak eq {}} {
        error "wave: the cores never swing between en and the final window"
    }

    set figures [dict create \
        wake_ns [expr {($tready - $ten) * 1e9}] \
        ready_rises [llength [wave::crossings $t $ready $half rise $ten $tend]] \
        ready_ratio [wave::minimum $ratios] \
        phase_deg [wave::spread $phases] \
        amp_ratio [expr {[wave::minimum $finals] / [wave::maximum $finals]}] \
        amp_v [wave::minimum $finals] \
        envelope [wave::maximum $envelopes] \
        env_min_after_ready [wave::minimum $lowest] \
        period_ps [expr {$period * 1e12}] \
        phases $phases]

    # tail current over the period centred on the envelope peak, which
    # averages out its ripple at twice the frequency
    set names [dict get $data names]
    if {$loop eq "required" || [llength [lsearch -all -nocase -regexp $names {^i[1-4]$}]]} {
        set from [expr {max([lindex $t 0], $tpeak - $period / 2.0)}]
        set to [expr {min([lindex $t end], $tpeak + $period / 2.0)}]
        set sum 0.0
        foreach k {1 2 3 4} {
            set sum [expr {$sum + [wave::mean $t [wave::column $data i$k] $from $to]}]
        }
        set tail [expr {$sum / 4.0}]
        if {$tail <= 0} {
            error "wave: the tails carry no current at the envelope peak at $tpeak"
        }
        dict set figures tail_peak_ma [expr {$tail * 1e3}]
    }

    # detector drift over the final window, second half against first; each
    # half is cut to whole periods so that the ripple at twice the tone
    # cancels, and the halves' centres lie that span apart
    if {$loop eq "required" || [llength [lsearch -all -nocase -regexp $names {^(det|vref)$}]]} {
        set det [wave::column $data det]
        set vref [wave::mean $t [wave::column $data vref] $tstart $tend]
        if {$vref <= 0} {
            error "wave: vref averages [format %.4g $vref] V in the final window"
        }
        set middle [expr {($tstart + $tend) / 2.0}]
        set span [expr {floor(($tend - $tstart) / 2.0 / $period) * $period}]
        set early [wave::mean $t $det [expr {$middle - $span}] $middle]
        set late [wave::mean $t $det $middle [expr {$middle + $span}]]
        set drift [expr {100.0 * abs($late - $early) / ($span * 1e9) / $vref}]
        if {$loop eq "required" && $drift > 1.0} {
            error [format "wave: the detector moves by %.2f%% of Vref a nanosecond in the final window (%.1f to %.1f mV against %.1f mV), more than 1%%" \
                $drift [expr {$early * 1e3}] [expr {$late * 1e3}] [expr {$vref * 1e3}]]
        }
        dict set figures det_drift_pct_per_ns $drift
    }
    return $figures
}

# rising and falling edge of the kick pulse
proc wave::kick_edges {data} {
    set t [wave::time $data]
    set kick [wave::column $data kick]
    set high [wave::maximum $kick]
    if {$high <= 0} {
        error "wave: the kick never fires"
    }
    set trise [wave::first_crossing $t $kick [expr {$high / 2.0}] rise]
    set tfall [wave::first_crossing $t $kick [expr {$high / 2.0}] fall $trise]
    return [list $trise $tfall]
}

# the lock bench's starting pattern: core 3 against cores 1, 2 and 4
proc wave::kick_pattern {data} {
    set t [wave::time $data]

    # the tank turns half a period within the pulse, so its middle is read
    lassign [wave::kick_edges $data] trise tfall
    set tkick [expr {($trise + $tfall) / 2.0}]
    set values {}
    foreach k {1 2 3 4} {
        lappend values [wave::at $t [wave::column $data d$k] $tkick]
    }
    lassign $values v1 v2 v3 v4
    set pattern [expr {$v1 > 0 && $v2 > 0 && $v4 > 0 && $v3 < 0}]
    return [dict create ok $pattern values $values time $tkick]
}

# tail currents where the lock bench's kick starts: i1..i4 in amperes, each
# settled within 5% over the half nanosecond before
proc wave::kick_tails {data} {
    set t [wave::time $data]
    set tkick [lindex [wave::kick_edges $data] 0]
    set currents {}
    foreach k {1 2 3 4} {
        set i [wave::column $data i$k]
        set now [wave::at $t $i $tkick]
        set earlier [wave::at $t $i [expr {$tkick - 0.5e-9}]]
        if {$now <= 0} {
            error "wave: tail $k carries no current at the kick"
        }
        if {abs($now - $earlier) > 0.05 * $now} {
            error "wave: tail $k still moves from [format %.3g $earlier] to [format %.3g $now] A in the half nanosecond before the kick"
        }
        lappend currents $now
    }
    return $currents
}

# one point of the tune bench: frequency of d1 and the output swing over the
# last nanosecond, refused unless both amplitudes held within 3% of the
# nanosecond before
proc wave::tune_point {data} {
    set t [wave::time $data]
    set tend [lindex $t end]
    set tstart [expr {$tend - 1e-9}]
    set figures [dict create]
    foreach name {d1 dout} {
        set v [wave::column $data $name]
        set final [wave::amplitude $t $v $tstart $tend]
        set before [wave::amplitude $t $v [expr {$tstart - 1e-9}] $tstart]
        if {$final <= 0 || abs($final - $before) > 0.03 * $final} {
            error "wave: $name has not settled, [format %.4g $before] V then [format %.4g $final] V"
        }
        dict set figures $name $final
    }
    set period [wave::period $t [wave::column $data d1] [expr {$tend - 2e-9}] $tend]
    return [dict create f_ghz [expr {1e-9 / $period}] vpp [expr {2.0 * [dict get $figures dout]}]]
}

# figures of the tune bench from its eight points, keyed by band code and
# tuning end (2 for 0.2 V, 9 for 0.9 V)
proc wave::tune_figures {points} {
    foreach key {02 09 12 19 22 29 32 39} {
        if {![dict exists $points $key]} {
            error "wave: no tune point $key"
        }
        set f($key) [dict get $points $key f_ghz]
        lappend swings [dict get $points $key vpp]
    }
    set overlaps [list [expr {$f(19) - $f(02)}] [expr {$f(29) - $f(12)}] [expr {$f(39) - $f(22)}]]
    return [dict create \
        fmin_ghz $f(32) \
        fmax_ghz $f(09) \
        overlap_mhz [expr {1e3 * [wave::minimum $overlaps]}] \
        out_vpp [wave::minimum $swings]]
}
