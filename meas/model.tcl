# parameter extraction for the verilog-a model and its comparison with the transistors
source [file join [file dirname [info script]] wave.tcl]

namespace eval model {}

# amplitude of each cycle between rising zero crossings, at the cycle's middle
proc model::envelope {t v {from -Inf} {to Inf}} {
    set edges [wave::crossings $t $v 0.0 rise $from $to]
    if {[llength $edges] < 2} {
        error "model: fewer than two rising zero crossings between $from and $to"
    }
    set result {}
    foreach start [lrange $edges 0 end-1] stop [lrange $edges 1 end] {
        lappend result [expr {0.5 * ($start + $stop)}] [wave::amplitude $t $v $start $stop]
    }
    return $result
}

# exponential growth rate and the amplitude it extrapolates to at time zero,
# from the cycles of the first rise between two amplitudes
proc model::growth {envelope low high} {
    set points {}
    foreach {time amplitude} $envelope {
        if {$amplitude > $high} {
            break
        }
        if {$amplitude >= $low} {
            lappend points $time [expr {log($amplitude)}]
        } elseif {[llength $points]} {
            set points {}
        }
    }
    set count [expr {[llength $points] / 2}]
    if {$count < 4} {
        error "model: fewer than four cycles grow from $low to $high"
    }
    set st 0.0
    set sy 0.0
    foreach {x y} $points {
        set st [expr {$st + $x}]
        set sy [expr {$sy + $y}]
    }
    set mt [expr {$st / $count}]
    set my [expr {$sy / $count}]
    set sxy 0.0
    set sxx 0.0
    foreach {x y} $points {
        set sxy [expr {$sxy + ($x - $mt) * ($y - $my)}]
        set sxx [expr {$sxx + ($x - $mt) * ($x - $mt)}]
    }
    set rate [expr {$sxy / $sxx}]
    if {$rate <= 0} {
        error "model: the amplitude does not grow between $low and $high"
    }
    return [dict create rate $rate start [expr {exp($my - $rate * $mt)}]]
}

# capacitance of one collector node, varactor and npn off, at gate voltage
# vg and tuning voltage vt; the inversion charge and the oxide act in series
proc model::node_capacitance {parameters vt vg} {
    dict with parameters {
        set overdrive [expr {($vg - $vt - $threshold - $body * $vt) / $slope}]
        if {$overdrive > 40} {
            set inversion [expr {$slope * $overdrive}]
        } else {
            set inversion [expr {$slope * log(1.0 + exp($overdrive))}]
        }
        return [expr {$cmin + $cox * $inversion / ($inversion + $knee)}]
    }
}

proc model::solve {matrix vector} {
    set n [llength $vector]
    for {set i 0} {$i < $n} {incr i} {
        lset matrix $i [concat [lindex $matrix $i] [lindex $vector $i]]
    }
    for {set column 0} {$column < $n} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $n} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-300} {
            error "model: singular fit"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        for {set row 0} {$row < $n} {incr row} {
            if {$row == $column} {
                continue
            }
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            set updated {}
            foreach a [lindex $matrix $row] b [lindex $matrix $column] {
                lappend updated [expr {$a - $factor * $b}]
            }
            lset matrix $row $updated
        }
    }
    set result {}
    for {set i 0} {$i < $n} {incr i} {
        lappend result [expr {[lindex $matrix $i $n] / [lindex $matrix $i $i]}]
    }
    return $result
}

proc model::residuals {names scale values points} {
    set parameters [dict create]
    foreach name $names value $values factor $scale {
        dict set parameters $name [expr {$value * $factor}]
    }
    set result {}
    foreach {vt vg c} $points {
        lappend result [expr {([model::node_capacitance $parameters $vt $vg] - $c) / 1e-15}]
    }
    return $result
}

proc model::cost {values} {
    set sum 0.0
    foreach r $values {set sum [expr {$sum + $r * $r}]}
    return $sum
}

# least-squares fit of the node capacitance to points {vt vg c ...},
# by damped gauss-newton in femtofarads
proc model::fit_cv {points} {
    set names {cmin cox threshold body slope knee}
    set scale {1e-15 1e-15 1 1 1 1}
    if {[llength $points] < 18 || [llength $points] % 3} {
        error "model: a c-v fit needs at least six points of vt, vg and c"
    }
    set low Inf
    set high -Inf
    foreach {vt vg c} $points {
        if {![string is double -strict $c] || [catch {expr {$c > 0}} positive] || !$positive} {
            error "model: c-v point '$c' is not a positive capacitance"
        }
        set low [expr {min($low, $c)}]
        set high [expr {max($high, $c)}]
    }
    set guess [list [expr {$low / 1e-15}] [expr {($high - $low) / 1e-15}] 0.35 0.1 0.04 0.06]
    set damping 1e-3

    set current [model::residuals $names $scale $guess $points]
    for {set iteration 0} {$iteration < 200} {incr iteration} {
        set columns {}
        foreach index {0 1 2 3 4 5} {
            set step [expr {1e-6 * max(1.0, abs([lindex $guess $index]))}]
            set moved [lreplace $guess $index $index [expr {[lindex $guess $index] + $step}]]
            set column {}
            foreach a [model::residuals $names $scale $moved $points] b $current {
                lappend column [expr {($a - $b) / $step}]
            }
            lappend columns $column
        }
        set normal {}
        set gradient {}
        foreach ci $columns {
            set row {}
            foreach cj $columns {
                set sum 0.0
                foreach a $ci b $cj {set sum [expr {$sum + $a * $b}]}
                lappend row $sum
            }
            lappend normal $row
            set sum 0.0
            foreach a $ci r $current {set sum [expr {$sum - $a * $r}]}
            lappend gradient $sum
        }
        for {set i 0} {$i < 6} {incr i} {
            lset normal $i $i [expr {[lindex $normal $i $i] * (1.0 + $damping)}]
        }
        set delta [model::solve $normal $gradient]
        set trial {}
        foreach value $guess d $delta {
            lappend trial [expr {$value + $d}]
        }
        if {[lindex $trial 4] <= 0 || [lindex $trial 5] <= 0} {
            set damping [expr {$damping * 10}]
            continue
        }
        set next [model::residuals $names $scale $trial $points]
        if {[model::cost $next] < [model::cost $current]} {
            set change [expr {[model::cost $current] - [model::cost $next]}]
            set guess $trial
            set current $next
            set damping [expr {max($damping / 10, 1e-9)}]
            if {$change < 1e-10 * max(1.0, [model::cost $current])} {
                break
            }
        } else {
            set damping [expr {$damping * 10}]
            if {$damping > 1e9} {
                break
            }
        }
    }
    set parameters [dict create]
    foreach name $names value $guess factor $scale {
        dict set parameters $name [expr {$value * $factor}]
    }
    dict set parameters rms [expr {1e-15 * sqrt([model::cost $current] / ([llength $points] / 3))}]
    return $parameters
}

# tank inductance and the fixed capacitance that a resonance leaves, from
# two resonances of one band and the node capacitance at each
proc model::tank {f1 c1 f2 c2} {
    foreach f [list $f1 $f2] {
        if {![string is double -strict $f] || $f <= 0} {
            error "model: resonance '$f' is not a positive frequency"
        }
    }
    set k1 [expr {1.0 / pow(2 * acos(-1) * $f1, 2)}]
    set k2 [expr {1.0 / pow(2 * acos(-1) * $f2, 2)}]
    if {abs($c1 - $c2) < 1e-18} {
        error "model: the two resonances share one varactor capacitance"
    }
    set inductance [expr {($k1 - $k2) / (0.5 * ($c1 - $c2))}]
    if {$inductance <= 0} {
        error "model: the resonances move against the varactor"
    }
    return [dict create inductance $inductance fixed [expr {$k1 / $inductance - 0.5 * $c1}]]
}

# largest relative error in percent over pairs {model transistor ...}
proc model::worst_error {pairs} {
    if {![llength $pairs] || [llength $pairs] % 2} {
        error "model: no pairs of model and transistor frequencies"
    }
    set worst -1.0
    foreach {modelled measured} $pairs {
        if {![string is double -strict $modelled] || ![string is double -strict $measured]
                || [catch {expr {$measured > 0 && $modelled == $modelled}} good] || !$good} {
            error "model: '$modelled' against '$measured' is not a pair of frequencies"
        }
        set deviation [expr {100.0 * abs(double($modelled) / $measured - 1.0)}]
        if {$deviation > $worst} {
            set worst $deviation
        }
    }
    return $worst
}

# envelope parameters of a start-up run: d1 across core 1, common of its
# collectors and ready, with the regulated amplitude over the last window
proc model::startup {data vdd window} {
    set t [wave::time $data]
    set d1 [wave::column $data d1]
    set end [lindex $t end]
    set from [expr {$end - $window}]
    set regulated [wave::amplitude $t $d1 $from $end]
    set envelope [model::envelope $t $d1]
    set growth [model::growth $envelope [expr {0.05 * $regulated}] [expr {0.5 * $regulated}]]
    set wake [wave::first_crossing $t [wave::column $data ready] [expr {0.5 * $vdd}] rise]
    set times {}
    set amplitudes {}
    foreach {time value} $envelope {
        lappend times $time
        lappend amplitudes $value
    }
    set sum 0.0
    set count 0
    foreach ti $t vi [wave::column $data common] {
        if {$ti >= $from} {
            set sum [expr {$sum + $vi}]
            incr count
        }
    }
    return [dict create \
        regulated_amplitude $regulated \
        growth_rate [dict get $growth rate] \
        start_amplitude [dict get $growth start] \
        wake $wake \
        ready_amplitude [wave::at $times $amplitudes $wake] \
        collector_drop [expr {$vdd - $sum / $count}]]
}

# tuning figures of the four bands from {band {vtune freq_ghz} ...}; band 0
# is the highest, and adjacent bands overlap where the lower one's top
# passes the upper one's bottom
proc model::curves {rows} {
    set table {}
    set steepest 0.0
    foreach code {0 1 2 3} {
        if {![dict exists $rows $code]} {
            error "no curve for band $code"
        }
        lassign [dict get $rows $code] vts fs
        set count [llength $vts]
        if {$count < 3 || $count != [llength $fs]} {
            error "band $code has [llength $vts] tuning voltages and [llength $fs] frequencies"
        }
        for {set i 0} {$i < $count} {incr i} {
            set lo [expr {max($i - 1, 0)}]
            set hi [expr {min($i + 1, $count - 1)}]
            set kvco [expr {1e3 * ([lindex $fs $hi] - [lindex $fs $lo]) / ([lindex $vts $hi] - [lindex $vts $lo])}]
            lappend table $code [lindex $vts $i] [lindex $fs $i] $kvco
            set steepest [expr {max($steepest, abs($kvco))}]
        }
        set low($code) [wave::minimum $fs]
        set high($code) [wave::maximum $fs]
    }
    set overlaps {}
    foreach upper {0 1 2} {
        set lower [expr {$upper + 1}]
        lappend overlaps [expr {1e3 * ($high($lower) - $low($upper))}]
    }
    return [dict create table $table fmin_ghz $low(3) fmax_ghz $high(0) \
        overlap_mhz [wave::minimum $overlaps] kvco_max_mhz_per_v $steepest]
}
