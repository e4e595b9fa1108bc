# tests of the waveform measurements, on synthetic traces with known answers
source [file join [file dirname [info script]] .. meas wave.tcl]

set here [file dirname [file normalize [info script]]]
set scratch [file join [pwd] build tests meas]
file mkdir $scratch
set passed 0
set failed 0

proc check {name script expected {tolerance 0}} {
    global passed failed
    if {[catch {uplevel 1 $script} value]} {
        set value "error: $value"
    }
    if {$tolerance > 0 && [string is double -strict $value] && [string is double -strict $expected]} {
        set good [expr {abs($value - $expected) <= $tolerance}]
    } else {
        set good [string equal $value $expected]
    }
    if {$good} {
        incr passed
        puts "ok    $name"
    } else {
        incr failed
        puts "FAIL  $name: got $value, expected $expected"
    }
}

proc fails {name script pattern} {
    global passed failed
    if {[catch {uplevel 1 $script} message] && [string match $pattern $message]} {
        incr passed
        puts "ok    $name"
    } else {
        incr failed
        puts "FAIL  $name: expected an error matching '$pattern', got '$message'"
    }
}

# a wake-up: en rises at ten, each core grows linearly from 0 at ten to its
# final amplitude at tgrow, with its own lag in degrees, ready rises at
# tready, en falls at toff
proc trace {path args} {
    array set p {
        f 19.125e9 step 1e-12 stop 30e-9 vdd 1.2
        ten 2e-9 tgrow 12e-9 tready 9.5e-9 toff 26e-9
        lags {0 0 0 0} finals {0.3 0.3 0.3 0.3} kick {}
    }
    array set p $args
    set f [open $path w]
    set header "time d1 d2 d3 d4 en ready"
    if {$p(kick) ne ""} {append header " kick"}
    puts $f $header
    set pi 3.141592653589793
    set count [expr {int(round($p(stop) / $p(step)))}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * $p(step)}]
        set share [expr {($t - $p(ten)) / ($p(tgrow) - $p(ten))}]
        if {$share < 0} {set share 0.0}
        if {$share > 1} {set share 1.0}
        set row [list $t]
        foreach lag $p(lags) final $p(finals) {
            set sign 1.0
            if {$p(kick) ne "" && $lag == 180} {set sign -1.0; set lag 0}
            set delay [expr {$lag / 360.0 / $p(f)}]
            lappend row [expr {$sign * $final * $share * sin(2 * $pi * $p(f) * ($t - $delay)) + ($p(kick) ne "" ? $sign * 0.05 : 0.0)}]
        }
        set en [expr {($t >= $p(ten) && $t < $p(toff)) ? $p(vdd) : 0.0}]
        set ready [expr {($t >= $p(tready) && $t < $p(toff)) ? $p(vdd) : 0.0}]
        if {[info exists p(tdrop)] && $t >= $p(tdrop) && $t < $p(tdrop) + 2e-9} {
            set ready 0.0
        }
        lappend row $en $ready
        if {$p(kick) ne ""} {
            lappend row [expr {($t >= 3e-9 && $t < $p(kick)) ? 1.0 : 0.0}]
        }
        puts $f [join $row " "]
    }
    close $f
    return $path
}

proc figure {path name {window enfall} {vdd 1.2}} {
    return [dict get [wave::macro_figures [wave::read $path] $vdd $window] $name]
}

# phase from zero crossings
set path [trace [file join $scratch phase.dat] lags {0 6 -3 2}]
check "phase of each core, lag positive" {lrange [lmap x [dict get [wave::macro_figures [wave::read $path] 1.2 enfall] phases] {format %.1f $x}] 0 end} {0.0 6.0 -3.0 2.0}
check "phase spread of 6 and -3 degrees" {figure $path phase_deg} 9.0 0.2
set path [trace [file join $scratch antiphase.dat] lags {0 0 180 0}]
check "one core anti-phase spreads 180 degrees" {figure $path phase_deg} 180.0 0.2
set path [trace [file join $scratch wrap.dat] lags {0 -5 5 355}]
check "spread across the 180 degree wrap" {figure $path phase_deg} 10.0 0.2

# ready ratio, wake time and amplitudes
# growth from 2 to 12 ns: ready at 9.5 ns sees 75% of the final amplitude
set path [trace [file join $scratch ready.dat] tready 9.5e-9]
check "ready ratio at 75% of the final amplitude" {figure $path ready_ratio} 0.745 0.01
check "wake time from en to ready" {figure $path wake_ns} 7.5 0.002
check "final amplitude" {figure $path amp_v} 0.3 0.002
set path [trace [file join $scratch early.dat] tready 7e-9]
check "an early ready gives a ratio of one half" {figure $path ready_ratio} 0.495 0.01
check "an early ready misses the 0.70 row" {expr {[figure $path ready_ratio] < 0.70}} 1
set path [trace [file join $scratch weak2.dat] finals {0.3 0.24 0.3 0.3}]
check "smallest over largest amplitude, weak core second" {figure $path amp_ratio} 0.8 0.005
set path [trace [file join $scratch weak4.dat] finals {0.24 0.3 0.3 0.3}]
check "smallest over largest amplitude, weak core first" {figure $path amp_ratio} 0.8 0.005

# the lock bench's window ends with the trace
set path [trace [file join $scratch end.dat] toff 40e-9 lags {0 4 0 0}]
check "final window at the end of the run" {figure $path phase_deg end} 4.0 0.2

# edges
set t {0 1 2 3 4}
set v {0 1 0 1 0}
check "rising edge" {wave::crossings $t $v 0.5 rise} {0.5 2.5}
check "falling edge" {wave::crossings $t $v 0.5 fall} {1.5 3.5}

# kick pattern
set path [trace [file join $scratch kick.dat] lags {0 0 180 0} kick 3.02e-9 toff 40e-9]
check "kick pattern with core 3 anti-phase" {dict get [wave::kick_pattern [wave::read $path]] ok} 1
set path [trace [file join $scratch nokick.dat] lags {0 180 0 0} kick 3.02e-9 toff 40e-9]
check "kick pattern with core 2 anti-phase is refused" {dict get [wave::kick_pattern [wave::read $path]] ok} 0

# missing or garbled input
fails "missing file" {wave::read [file join $scratch none.dat]} "wave: no waveform file*"
fails "garbled number" {wave::read [file join $here cases garbled.dat]} "*is not a number*"
fails "short row" {wave::read [file join $here cases short_row.dat]} "*fields, not 7*"
fails "no header" {wave::read [file join $here cases no_header.dat]} "*no header line*"
fails "time running backwards" {wave::read [file join $here cases backwards.dat]} "*time runs backwards*"
set path [trace [file join $scratch noready.dat] tready 99e-9]
fails "ready never rises" {figure $path wake_ns} "*no rise crossing*"
set path [trace [file join $scratch drop.dat] tready 9.5e-9 tdrop 14e-9]
fails "ready that falls again" {figure $path wake_ns} "*ready falls again*"
set path [trace [file join $scratch flat.dat] finals {0 0 0 0}]
fails "cores never oscillate" {figure $path phase_deg} "*zero crossings*"
fails "missing column" {wave::column [wave::read [file join $scratch ready.dat]] kick} "wave: no column kick"

puts "meas: $passed passed, $failed failed"
exit [expr {$failed > 0}]
