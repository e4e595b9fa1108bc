# tests of the model's parameter extraction, on synthetic data with known answers
source [file join [file dirname [info script]] .. meas model.tcl]
source [file join [file dirname [info script]] check.tcl]

set here [file dirname [file normalize [info script]]]
set scratch [file join [pwd] build tests model]
file mkdir $scratch
set pi 3.141592653589793

# start-up: a 19 ghz tone growing at rate from start until it meets
# regulated, common at vdd - drop, ready rising at tready
proc startup {path args} {
    array set p {
        f 19e9 step 1e-12 stop 12e-9 rate 2e9 start 1e-3 regulated 0.6
        drop 0.01 tready 5e-9 vdd 1.2
    }
    array set p $args
    set f [open $path w]
    puts $f "time d1 dout common ready"
    set count [expr {int(round($p(stop) / $p(step)))}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * $p(step)}]
        set amplitude [expr {min($p(regulated), $p(start) * exp($p(rate) * $t))}]
        set d [expr {$amplitude * sin(2 * $::pi * $p(f) * $t)}]
        set ready [expr {$t >= $p(tready) ? $p(vdd) : 0.0}]
        puts $f "$t $d 0 [expr {$p(vdd) - $p(drop)}] $ready"
    }
    close $f
}

# envelope and growth
set path [file join $scratch startup.dat]
startup $path
set figures [model::startup [wave::read $path] 1.2 1e-9]
check "growth rate of a 2e9 per second start-up" {expr {[dict get $figures growth_rate] / 1e9}} 2.0 0.02
check "start amplitude extrapolated to time zero" {expr {[dict get $figures start_amplitude] * 1e3}} 1.0 0.05
check "regulated amplitude over the last nanosecond" {dict get $figures regulated_amplitude} 0.6 0.002
check "ready rise" {expr {[dict get $figures wake] * 1e9}} 5.0 0.01
check "collector drop below vdd" {dict get $figures collector_drop} 0.01 1e-9
# 1e-3 * exp(2e9 * 3e-9) = 0.403 at the ready rise of 3 ns
startup $path tready 3e-9
set figures [model::startup [wave::read $path] 1.2 1e-9]
check "amplitude where ready rises" {dict get $figures ready_amplitude} 0.403 0.01
startup $path rate 4e9
set figures [model::startup [wave::read $path] 1.2 1e-9]
check "growth rate of a 4e9 per second start-up" {expr {[dict get $figures growth_rate] / 1e9}} 4.0 0.04
fails "a tone that never grows" {
    startup $path rate 1e5 start 0.6
    model::startup [wave::read $path] 1.2 1e-9
} {*fewer than four cycles*}
fails "a start-up where ready never rises" {
    startup $path tready 1
    model::startup [wave::read $path] 1.2 1e-9
} {*no rise crossing*}

# c-v fit: points drawn from known parameters come back
set known [dict create cmin 78e-15 cox 180e-15 threshold 0.32 body 0.1 slope 0.033 knee 0.066]
set points {}
foreach vt {0.2 0.55 0.9} {
    for {set i 0} {$i < 15} {incr i} {
        set vg [expr {0.5 + 0.1 * $i}]
        lappend points $vt $vg [model::node_capacitance $known $vt $vg]
    }
}
set fitted [model::fit_cv $points]
check "fitted cmin" {expr {[dict get $fitted cmin] * 1e15}} 78.0 0.1
check "fitted cox" {expr {[dict get $fitted cox] * 1e15}} 180.0 0.5
check "fitted threshold" {dict get $fitted threshold} 0.32 0.002
check "fitted body slope" {dict get $fitted body} 0.1 0.003
check "fit residual" {expr {[dict get $fitted rms] < 0.01e-15}} 1
check "capacitance rises with the gate" {
    expr {[model::node_capacitance $known 0.55 1.4] > [model::node_capacitance $known 0.55 0.9]}
} 1
check "capacitance falls with the tuning voltage" {
    expr {[model::node_capacitance $known 0.9 1.2] < [model::node_capacitance $known 0.2 1.2]}
} 1
fails "a c-v point that is no number" {
    model::fit_cv [lreplace $points 2 2 nan]
} {*not a positive capacitance*}
fails "too few c-v points" {
    model::fit_cv [lrange $points 0 8]
} {*at least six points*}

# tank: 80 pH with 700 fF fixed and node capacitances 240 and 80 fF
set inductance 80e-12
set f1 [expr {1.0 / (2 * $pi * sqrt($inductance * (700e-15 + 120e-15)))}]
set f2 [expr {1.0 / (2 * $pi * sqrt($inductance * (700e-15 + 40e-15)))}]
set tank [model::tank $f1 240e-15 $f2 80e-15]
check "tank inductance" {expr {[dict get $tank inductance] * 1e12}} 80.0 0.01
check "tank fixed capacitance" {expr {[dict get $tank fixed] * 1e15}} 700.0 0.1
set tank [model::tank $f2 80e-15 $f1 240e-15]
check "tank inductance, points swapped" {expr {[dict get $tank inductance] * 1e12}} 80.0 0.01
fails "resonances that move against the varactor" {model::tank $f2 240e-15 $f1 80e-15} {*against the varactor*}
fails "a missing resonance" {model::tank {} 240e-15 $f2 80e-15} {*not a positive frequency*}

# worst error of model against transistors
check "worst error, largest last" {model::worst_error {100 100 99.8 100 101 100}} 1.0 1e-9
check "worst error, largest first" {model::worst_error {101 100 99.8 100 100 100}} 1.0 1e-9
check "worst error counts a model below the transistors" {model::worst_error {100 100 98 100}} 2.0 1e-9
fails "an unpaired frequency" {model::worst_error {100 100 99}} {*no pairs*}
fails "a garbled frequency" {model::worst_error {100 abc}} {*not a pair*}

# tuning figures: band k spans 20 - 0.5k + vt GHz over vt 0.2 to 0.9, so
# adjacent bands overlap by 0.2 GHz and the gain is 1000 MHz/V
proc bands {shift} {
    set rows [dict create]
    foreach code {0 1 2 3} {
        set vts {}
        set fs {}
        foreach vt {0.2 0.55 0.9} {
            lappend vts $vt
            lappend fs [expr {20.0 - 0.5 * $code - ($code == 2 ? $shift : 0.0) + $vt}]
        }
        dict set rows $code [list $vts $fs]
    }
    return $rows
}
set figures [model::curves [bands 0.0]]
check "lowest frequency" {dict get $figures fmin_ghz} 18.7 1e-9
check "highest frequency" {dict get $figures fmax_ghz} 20.9 1e-9
check "band overlap" {dict get $figures overlap_mhz} 200.0 1e-6
check "tuning gain" {dict get $figures kvco_max_mhz_per_v} 1000.0 1e-6
set figures [model::curves [bands 0.3]]
check "a band moved down opens a gap above it" {dict get $figures overlap_mhz} -100.0 1e-6
set figures [model::curves [bands -0.3]]
check "a band moved up opens a gap below it" {dict get $figures overlap_mhz} -100.0 1e-6
fails "a missing band" {model::curves [dict remove [bands 0.0] 2]} {*no curve for band 2*}
fails "a curve with uneven columns" {
    model::curves [dict replace [bands 0.0] 1 {{0.2 0.55 0.9} {19 19.5}}]
} {*3 tuning voltages and 2 frequencies*}

puts "model tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
