# tests of the waveform measurements, on synthetic traces with known answers
source [file join [file dirname [info script]] .. meas wave.tcl]
source [file join [file dirname [info script]] .. meas detector.tcl]
source [file join [file dirname [info script]] .. meas loop.tcl]
source [file join [file dirname [info script]] .. meas bias.tcl]

set here [file dirname [file normalize [info script]]]
set scratch [file join [pwd] build tests meas]
file mkdir $scratch
source [file join [file dirname [info script]] check.tcl]

# a wake-up: en rises at ten, each core grows linearly from 0 at ten to peak
# times its final amplitude at tgrow and returns to its final amplitude 1 ns
# later, with its own lag in degrees; ready rises at tready, buf_en at tbuf
# (2 ns after ready unless given), en falls at toff, over enramp if given;
# each core's envelope dips by its share of sags, 1 ns either side of tsag
# (a negative share is a bump)
# with loop, det = vref (1 + drift per ns from the middle of the final
# nanosecond) with ripple at twice the tone, collapsing once en is under 80%
# of vdd, and tail k ramps to tails(k) by tailup and then falls by droop of
# it per ns; with a kick, the pulse ends at kick and the tails are 8 mA
proc trace {path args} {
    array set p {
        f 19.125e9 step 1e-12 stop 30e-9 vdd 1.2
        ten 2e-9 tgrow 12e-9 tready 9.5e-9 toff 26e-9 peak 1.0 enramp 0
        lags {0 0 0 0} finals {0.3 0.3 0.3 0.3} kick {} tailup 2.5e-9
        loop 1 vref 0.2 drift 0.0 ripple 0.003 tails {} droop 0.0
        sags {0 0 0 0} tsag 16e-9
    }
    array set p $args
    if {![info exists p(tbuf)]} {
        set p(tbuf) [expr {$p(tready) + 2e-9}]
    }
    if {$p(tails) eq ""} {
        set p(tails) {8e-3 8e-3 8e-3 8e-3}
    }
    set f [open $path w]
    set header "time d1 d2 d3 d4 en ready buf_en"
    if {$p(kick) ne ""} {append header " kick"}
    if {$p(loop)} {append header " det vref"}
    if {$p(kick) ne "" || $p(loop)} {append header " i1 i2 i3 i4"}
    puts $f $header
    set pi 3.141592653589793
    set tmiddle [expr {$p(toff) - 0.5e-9}]
    set count [expr {int(round($p(stop) / $p(step)))}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * $p(step)}]
        if {$t < $p(tgrow)} {
            set share [expr {$p(peak) * ($t - $p(ten)) / ($p(tgrow) - $p(ten))}]
        } else {
            set share [expr {$p(peak) + (1.0 - $p(peak)) * min(1.0, ($t - $p(tgrow)) / 1e-9)}]
        }
        if {$share < 0} {set share 0.0}
        set dip [expr {max(0.0, 1.0 - abs($t - $p(tsag)) / 1e-9)}]
        set row [list $t]
        foreach lag $p(lags) final $p(finals) sag $p(sags) {
            set sign 1.0
            if {$p(kick) ne "" && $lag == 180} {set sign -1.0; set lag 0}
            set delay [expr {$lag / 360.0 / $p(f)}]
            set amplitude [expr {$final * $share * (1.0 - $sag * $dip)}]
            lappend row [expr {$sign * $amplitude * sin(2 * $pi * $p(f) * ($t - $delay)) + ($p(kick) ne "" ? $sign * 0.05 : 0.0)}]
        }
        set en [expr {($t >= $p(ten) && $t < $p(toff)) ? $p(vdd) : 0.0}]
        if {$p(enramp) > 0 && $t >= $p(toff)} {
            set en [expr {$p(vdd) * max(0.0, 1.0 - ($t - $p(toff)) / $p(enramp))}]
        }
        set ready [expr {($t >= $p(tready) && $t < $p(toff)) ? $p(vdd) : 0.0}]
        if {[info exists p(tdrop)] && $t >= $p(tdrop) && $t < $p(tdrop) + 2e-9} {
            set ready 0.0
        }
        set bufen [expr {($t >= $p(tbuf) && $t < $p(toff)) ? $p(vdd) : 0.0}]
        lappend row $en $ready $bufen
        if {$p(kick) ne ""} {
            lappend row [expr {($t >= 3e-9 && $t < $p(kick)) ? 1.0 : 0.0}]
        }
        if {$p(loop)} {
            set det [expr {$p(vref) * (1.0 + $p(drift) * ($t - $tmiddle) * 1e9) + $p(ripple) * cos(4 * $pi * $p(f) * $t)}]
            set det [expr {$det * min(1.0, $en / (0.8 * $p(vdd)))}]
            lappend row $det $p(vref)
        }
        if {$p(kick) ne "" || $p(loop)} {
            set rise [expr {min(1.0, max(0.0, ($t - $p(ten)) / ($p(tailup) - $p(ten))))}]
            set fall [expr {1.0 - $p(droop) * max(0.0, $t - $p(tailup)) * 1e9}]
            foreach tail $p(tails) {
                lappend row [expr {$tail * $rise * $fall}]
            }
        }
        puts $f [join $row " "]
    }
    close $f
    return $path
}

# one tune point: d1 and dout at frequency f, amplitudes a1 and aout, each
# growing by grow per nanosecond
proc tune_trace {path args} {
    array set p {f 19.0e9 a1 0.3 aout 0.2 grow 0.0 step 1e-12 stop 4e-9}
    array set p $args
    set f [open $path w]
    puts $f "time d1 dout"
    set pi 3.141592653589793
    set count [expr {int(round($p(stop) / $p(step)))}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * $p(step)}]
        set envelope [expr {1.0 + $p(grow) * $t * 1e9}]
        set phase [expr {2 * $pi * $p(f) * $t}]
        puts $f [format "%.6e %.6e %.6e" $t [expr {$p(a1) * $envelope * sin($phase)}] [expr {$p(aout) * $envelope * sin($phase + 0.3)}]]
    }
    close $f
    return $path
}

proc tune_points {frequencies swings} {
    set points [dict create]
    foreach key {02 09 12 19 22 29 32 39} f $frequencies vpp $swings {
        dict set points $key [dict create f_ghz $f vpp $vpp]
    }
    return $points
}

# a detector ramp: d grows from a0 to a1 (differential amplitude) between
# tramp and the end, det - dref follows gain times the amplitude with a
# ripple at twice the tone, vref and trip hold still, and ready rises where
# the amplitude reaches ratio times vref / gain (falls there with swap);
# vref carries a triangular bump of bump times its value, width wide at the
# base and centred on tbump (a negative bump is a dip)
proc detector_trace {path args} {
    array set p {
        f 19.125e9 step 2e-12 stop 30e-9 tramp 2e-9 a0 0.25 a1 0.65
        gain 0.4 vref 0.2 trip 0.17 ratio 0.86 ripple 0.003 swap 0 vdd 1.2
        bump 0.0 tbump 16e-9 width 0.2e-9
    }
    array set p $args
    set final [expr {$p(vref) / $p(gain)}]
    set f [open $path w]
    puts $f "time d det vref trip ready ramp"
    set pi 3.141592653589793
    set count [expr {int(round($p(stop) / $p(step)))}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * $p(step)}]
        set share [expr {max(0.0, ($t - $p(tramp)) / ($p(stop) - $p(tramp)))}]
        set amplitude [expr {$p(a0) + ($p(a1) - $p(a0)) * $share}]
        set phase [expr {2 * $pi * $p(f) * $t}]
        set d [expr {$amplitude * sin($phase)}]
        set det [expr {$p(gain) * $amplitude + $p(ripple) * cos(2 * $phase)}]
        set high [expr {$amplitude >= $p(ratio) * $final}]
        if {$p(swap)} {set high [expr {!$high}]}
        set ready [expr {$high ? $p(vdd) : 0.0}]
        if {[info exists p(tdrop)] && $t >= $p(tdrop) && $t < $p(tdrop) + 1e-9} {
            set ready 0.0
        }
        set ramp [expr {$t >= $p(tramp) ? 1 : 0}]
        set vref [expr {$p(vref) * (1.0 + $p(bump) * max(0.0, 1.0 - 2.0 * abs($t - $p(tbump)) / $p(width)))}]
        puts $f [format "%.6e %.6e %.6e %.6e %.6e %.4f %d" $t $d $det $vref $p(trip) $ready $ramp]
    }
    close $f
    return $path
}

# a loop step: ibias steps by istep at tstep over 0.1 ns and vref with it;
# det sits offset above vref until tsettle before the step, then on vref,
# and after the step follows shape (time after the step, share of the vref
# step) or else a first-order response with time constant tau; with ripple
# at twice the tone, and without the ibias column when noibias is set
proc loop_trace {path args} {
    array set p {
        f 19.125e9 step 2e-12 start 0 stop 20e-9 tstep 12e-9 tsettle 4e-9
        vref 0.2 istep 1.1 ib 100e-6 offset 0.05 shape {} tau 1e-9 ripple 0.002
        noibias 0
    }
    array set p $args
    set f [open $path w]
    puts $f [expr {$p(noibias) ? "time det vref" : "time det vref ibias"}]
    set pi 3.141592653589793
    set jump [expr {$p(vref) * ($p(istep) - 1.0)}]
    set first [expr {int(round($p(start) / $p(step)))}]
    set count [expr {int(round($p(stop) / $p(step)))}]
    for {set i $first} {$i <= $count} {incr i} {
        set t [expr {$i * $p(step)}]
        set ramp [expr {min(1.0, max(0.0, ($t - $p(tstep)) / 0.1e-9))}]
        set vref [expr {$p(vref) + $jump * $ramp}]
        set ibias [expr {$p(ib) * (1.0 + ($p(istep) - 1.0) * $ramp)}]
        if {$t < $p(tstep) - $p(tsettle)} {
            set det [expr {$p(vref) * (1.0 + $p(offset))}]
        } elseif {$t < $p(tstep)} {
            set det $p(vref)
        } elseif {$p(shape) eq ""} {
            set det [expr {$p(vref) + $jump * (1.0 - exp(-($t - $p(tstep)) / $p(tau)))}]
        } else {
            set share [lindex $p(shape) end]
            foreach {t0 s0} [lrange $p(shape) 0 end-2] {t1 s1} [lrange $p(shape) 2 end] {
                set after [expr {$t - $p(tstep)}]
                if {$after >= $t0 && $after < $t1} {
                    set share [expr {$s0 + ($s1 - $s0) * ($after - $t0) / ($t1 - $t0)}]
                    break
                }
            }
            set det [expr {$p(vref) + $jump * $share}]
        }
        set det [expr {$det + $p(ripple) * cos(4 * $pi * $p(f) * $t)}]
        if {$p(noibias)} {
            puts $f [format "%.6e %.6e %.6e" $t $det $vref]
        } else {
            puts $f [format "%.6e %.6e %.6e %.6e" $t $det $vref $ibias]
        }
    }
    close $f
    return $path
}

# a bias start-up: en rises through half of vdd at ten over 60 ps (falls
# there with swap, and falls again at toff if given), and vref settles on
# final from final (1 + overshoot) with time constant tau from ten
proc bias_trace {path args} {
    array set p {
        step 5e-12 stop 12e-9 vdd 1.2 ten 1.3e-9 final 0.21 overshoot -1.0
        tau 0.8e-9 swap 0
    }
    array set p $args
    set f [open $path w]
    puts $f "time en vref"
    set count [expr {int(round($p(stop) / $p(step)))}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * $p(step)}]
        set share [expr {min(1.0, max(0.0, 0.5 + ($t - $p(ten)) / 60e-12))}]
        if {$p(swap)} {set share [expr {1.0 - $share}]}
        if {[info exists p(toff)] && $t >= $p(toff)} {set share 0.0}
        set after [expr {max(0.0, $t - $p(ten))}]
        set vref [expr {$p(final) * (1.0 + $p(overshoot) * exp(-$after / $p(tau)))}]
        puts $f [format "%.9e %.9e %.9e" $t [expr {$p(vdd) * $share}] $vref]
    }
    close $f
    return $path
}

proc bias_figure {path name} {
    return [dict get [bias::figures [wave::read $path] 1.2] $name]
}

# a copy of path without the named column
proc drop_column {source path name} {
    set data [wave::read $source]
    set names [dict get $data names]
    set keep [lsearch -all -inline -not -exact $names $name]
    set f [open $path w]
    puts $f [join $keep " "]
    set columns [lmap column $keep {wave::column $data $column}]
    set count [llength [lindex $columns 0]]
    for {set i 0} {$i < $count} {incr i} {
        puts $f [join [lmap column $columns {lindex $column $i}] " "]
    }
    close $f
    return $path
}

# a copy of path with one number of its third row spoilt
proc spoil {source path} {
    set f [open $source r]
    set lines [split [::read $f] "\n"]
    close $f
    set row [lindex $lines 3]
    lset lines 3 [regsub {\d(\S*)$} $row {o\1}]
    set f [open $path w]
    puts -nonewline $f [join $lines "\n"]
    close $f
    return $path
}

proc loop_figure {path name} {
    return [dict get [loop::figures [wave::read $path]] $name]
}

proc loop_script {folder} {
    global env here
    set env(SIGNOFF_DIR) $folder
    set status [catch {exec tclsh [file join $here .. meas loop.tcl] 2>@1} output]
    unset env(SIGNOFF_DIR)
    return [list $status $output]
}

proc detector_figure {path name} {
    return [dict get [detector::figures [wave::read $path] 1.2] $name]
}

proc static_figure {path final name} {
    return [dict get [detector::static_figures [wave::read $path] 1.2 $final] $name]
}

# the post script in its own run folder; its exit status and output
proc detector_script {folder} {
    global env here
    set env(SIGNOFF_DIR) $folder
    set env(SIGNOFF_VDD) 1.2
    set status [catch {exec tclsh [file join $here .. meas detector.tcl] 2>@1} output]
    unset env(SIGNOFF_DIR) env(SIGNOFF_VDD)
    return [list $status $output]
}

proc figure {path name {window enfall} {vdd 1.2} {loop required}} {
    return [dict get [wave::macro_figures [wave::read $path] $vdd $window $loop] $name]
}

# a post script of the macro benches in its own run folder, on a copy of
# path under the name that the deck writes; its exit status and output
proc macro_script {script path name} {
    global env here scratch
    set folder [file join $scratch [file rootname [file tail $path]]_$script]
    file mkdir $folder
    file copy -force $path [file join $folder $name]
    set env(SIGNOFF_DIR) $folder
    set env(SIGNOFF_VDD) 1.2
    set status [catch {exec tclsh [file join $here .. meas $script.tcl] 2>@1} output]
    unset env(SIGNOFF_DIR) env(SIGNOFF_VDD)
    return [list $status $output]
}

proc printed {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return "not printed"
    }
    return $value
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

# envelope over the final amplitude
set path [trace [file join $scratch envelope.dat] peak 1.4]
check "start-up envelope 1.4 times the final amplitude" {figure $path envelope} 1.4 0.01
check "a plain ramp has no overshoot" {figure [file join $scratch ready.dat] envelope} 1.0 0.01

# tail current at the envelope peak: the mean of 4, 5, 6 and 7 mA, falling
# by 2% a nanosecond from 2.5 ns, read at 12 ns where the envelope peaks
set path [trace [file join $scratch tail_peak.dat] peak 1.4 tails {4e-3 5e-3 6e-3 7e-3} droop 0.02]
check "tail current at the envelope peak" {figure $path tail_peak_ma} 4.455 0.01
set path [trace [file join $scratch tail_bump3.dat] tails {7e-3 4e-3 6e-3 5e-3} droop 0.02 sags {0 0 -0.5 0}]
check "tail current where core 3 peaks at 16 ns" {figure $path tail_peak_ma} 4.015 0.01
set path [trace [file join $scratch tail_bump1.dat] tails {5e-3 6e-3 4e-3 7e-3} droop 0.02 sags {-0.5 0 0 0} finals {0.3 0.3 0.3 0.32}]
check "tail current where core 1 peaks, core 4 larger in the final window" {figure $path tail_peak_ma} 4.015 0.01
set path [trace [file join $scratch tail_none.dat] tails {0 0 0 0}]
fails "tails with no current" {figure $path tail_peak_ma} "*tails carry no current*"
set path [trace [file join $scratch no_tails.dat] loop 0]
fails "a wake file with no tail currents" {figure $path tail_peak_ma} "wave: no column i1"

# lowest envelope after ready: the ramp passes 0.75 when ready rises, and a
# dip takes one core to 0.7 at 16 ns
check "lowest envelope after ready on a plain ramp" {figure [file join $scratch ready.dat] env_min_after_ready} 0.75 0.01
set path [trace [file join $scratch dip2.dat] peak 1.4 sags {0 0.3 0.1 0}]
check "lowest envelope after ready, deeper dip in core 2" {figure $path env_min_after_ready} 0.7 0.01
set path [trace [file join $scratch dip4.dat] peak 1.4 sags {0.1 0 0 0.3} finals {0.3 0.24 0.3 0.3}]
check "lowest envelope after ready, deeper dip in core 4" {figure $path env_min_after_ready} 0.7 0.01
set path [trace [file join $scratch overshoot.dat] peak 1.4]
check "an overshoot that settles never goes under the final amplitude" {figure $path env_min_after_ready} 1.0 0.01

# detector drift over the final window
set path [trace [file join $scratch drift_small.dat] drift 0.003]
check "detector drifting 0.3% of vref a nanosecond" {figure $path det_drift_pct_per_ns} 0.3 0.01
set path [trace [file join $scratch drift_rising.dat] drift 0.03]
fails "detector rising 3% of vref a nanosecond" {figure $path phase_deg} "*moves by 3.00% of Vref a nanosecond*"
set path [trace [file join $scratch drift_falling.dat] drift -0.012]
fails "detector falling 1.2% of vref a nanosecond" {figure $path phase_deg} "*moves by 1.20% of Vref a nanosecond*"
check "a mode-change run reads the drift without refusing it" {figure $path det_drift_pct_per_ns enfall 1.2 optional} 1.2 0.01
set path [trace [file join $scratch enramp.dat] enramp 0.4e-9]
check "en falling over 0.4 ns leaves the detector's collapse out of the window" {figure $path det_drift_pct_per_ns} 0.0 0.02
set path [trace [file join $scratch no_vref.dat] vref 0.0]
fails "vref at zero" {figure $path phase_deg} "*vref averages 0 V*"
set path [trace [file join $scratch no_loop.dat] loop 0]
fails "a wake file with no detector columns" {figure $path phase_deg} "wave: no column *"
check "a mode-change file with no detector columns" {dict exists [wave::macro_figures [wave::read $path] 1.2 enfall optional] det_drift_pct_per_ns} 0
check "a mode-change file with no detector columns still gives its phase" {figure $path phase_deg enfall 1.2 optional} 0.0 0.2
fails "an unknown loop setting" {figure $path phase_deg enfall 1.2 maybe} "*unknown loop columns setting maybe*"

# re-enable: the figures follow the last rise of en
set path [trace [file join $scratch rerun.dat] stop 44e-9 ten 21e-9 tgrow 31e-9 tready 29e-9 toff 60e-9 tailup 22e-9]
check "wake time from the second rise of en" {
    set data [wave::read $path]
    set en [wave::column $data en]
    set t [wave::time $data]
    set early [lmap v $en ti $t {expr {$ti >= 1e-9 && $ti < 16e-9 ? 1.2 : $v}}]
    dict set data column en $early
    dict get [wave::macro_figures $data 1.2 end] wake_ns
} 8.0 0.005

# post scripts of the wake, lock and mode-change benches
set path [trace [file join $scratch post_good.dat] peak 1.4 drift 0.003 tails {4e-3 5e-3 6e-3 7e-3} droop 0.02]
lassign [macro_script wake $path wake.dat] status output
check "wake post exits 0 on a settled run" {set status} 0
check "wake post prints the tail current at the peak" {printed $output tail_peak_ma} 4.455 0.01
check "wake post prints the lowest envelope after ready" {printed $output env_min_after_ready} 1.0 0.01
check "wake post prints the detector drift" {printed $output det_drift_pct_per_ns} 0.3 0.01
lassign [macro_script wake [file join $scratch drift_rising.dat] wake.dat] status output
check "wake post fails on a moving detector" {set status} 1
check "the moving detector is named" {string match "*moves by 3.00% of Vref*" $output} 1
lassign [macro_script wake [file join $scratch no_loop.dat] wake.dat] status output
check "wake post fails with no detector columns" {list $status [string match "wake: wave: no column *" $output]} {1 1}
lassign [macro_script wake [file join $here cases garbled.dat] wake.dat] status output
check "wake post fails on a garbled file" {list $status [string match "*is not a number*" $output]} {1 1}
lassign [macro_script modes [file join $scratch end.dat] modes.dat] status output
check "modes post exits 0 on a file with the loop columns" {set status} 0
check "modes post prints the drift where the deck wrote det" {printed $output det_drift_pct_per_ns} 0.0 0.01
set path [trace [file join $scratch modes_plain.dat] toff 40e-9 loop 0]
lassign [macro_script modes $path modes.dat] status output
check "modes post exits 0 on a file with no loop columns" {set status} 0
check "modes post prints ready rises" {printed $output ready_rises} 1
check "modes post prints no drift without det" {printed $output det_drift_pct_per_ns} "not printed"
set path [trace [file join $scratch modes_drift.dat] toff 40e-9 drift 0.05]
lassign [macro_script modes $path modes.dat] status output
check "modes post prints a drift of 5% without refusing the run" {list $status [printed $output det_drift_pct_per_ns]} {0 5}

# buf_en before the final window
set path [trace [file join $scratch bufen.dat] tready 9.5e-9 tbuf 20e-9]
check "buf_en 5 ns before the window, cores exactly in phase" {figure $path phase_deg} 0.0 0.2
set path [trace [file join $scratch late_bufen.dat] tready 9.5e-9 tbuf 24.5e-9]
fails "buf_en rising half a nanosecond before the window" {figure $path phase_deg} "*less than 1 ns before the final window*"
set path [trace [file join $scratch no_bufen.dat] tready 9.5e-9 tbuf 99e-9]
fails "buf_en never rising" {figure $path phase_deg} "*no rise crossing*"

# kick pattern
set path [trace [file join $scratch kick.dat] lags {0 0 180 0} kick 3.02e-9 toff 40e-9]
check "kick pattern with core 3 anti-phase" {dict get [wave::kick_pattern [wave::read $path]] ok} 1
set path [trace [file join $scratch nokick.dat] lags {0 180 0 0} kick 3.02e-9 toff 40e-9]
check "kick pattern with core 2 anti-phase is refused" {dict get [wave::kick_pattern [wave::read $path]] ok} 0

# tails at the kick
set path [trace [file join $scratch kick.dat] lags {0 0 180 0} kick 3.02e-9 toff 40e-9]
check "tail current at the kick" {format %.4f [lindex [wave::kick_tails [wave::read $path]] 0]} 0.0080
set path [trace [file join $scratch early_kick.dat] lags {0 0 180 0} kick 3.02e-9 toff 40e-9 tailup 3.4e-9]
fails "kick while the tails still ramp" {wave::kick_tails [wave::read $path]} "*still moves*"

# tune points
set path [tune_trace [file join $scratch tune_settled.dat] f 19.0e9 a1 0.3 aout 0.2]
check "tune frequency" {dict get [wave::tune_point [wave::read $path]] f_ghz} 19.0 0.001
check "tune output swing peak to peak" {dict get [wave::tune_point [wave::read $path]] vpp} 0.4 0.002
set path [tune_trace [file join $scratch tune_growing.dat] grow 0.05]
fails "amplitude still growing 5% a nanosecond" {wave::tune_point [wave::read $path]} "*has not settled*"
set points [tune_points {18.70 19.60 18.95 19.80 19.20 20.05 19.45 20.30} {0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5}]
check "lowest frequency from band 3 at 0.2 V" {dict get [wave::tune_figures $points] fmin_ghz} 19.45 1e-9
check "highest frequency from band 0 at 0.9 V" {dict get [wave::tune_figures $points] fmax_ghz} 19.60 1e-9
set points [tune_points {19.50 20.00 19.00 19.60 18.80 19.10 18.60 18.90} {0.5 0.4 0.5 0.5 0.5 0.5 0.5 0.5}]
check "smallest overlap, first pair" {dict get [wave::tune_figures $points] overlap_mhz} 100.0 1e-6
check "smallest swing, second point" {dict get [wave::tune_figures $points] out_vpp} 0.4 1e-9
set points [tune_points {19.50 20.20 19.00 19.80 18.80 19.10 18.90 18.85} {0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.35}]
check "smallest overlap, last pair" {dict get [wave::tune_figures $points] overlap_mhz} 50.0 1e-6
check "smallest swing, last point" {dict get [wave::tune_figures $points] out_vpp} 0.35 1e-9
fails "a tune point missing" {wave::tune_figures [dict remove $points 22]} "wave: no tune point 22"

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

# detector ramp
set path [detector_trace [file join $scratch detector.dat]]
check "trip ratio of a ramp tripping at 0.86" {detector_figure $path trip_ratio} 0.86 0.003
check "final amplitude where det - dref reaches vref" {detector_figure $path final_amp_v} 0.5 0.002
check "trip amplitude" {detector_figure $path trip_amp_v} 0.43 0.002
check "ramp from half the final amplitude" {detector_figure $path ramp_low} 0.5 0.01
check "vref where det - dref reaches it" {detector_figure $path vref_mv} 200.0 0.01
check "det where ready rises" {detector_figure $path det_trip_mv} 172.0 3.5
set path [detector_trace [file join $scratch detector_high.dat] ratio 0.93 gain 0.5]
check "trip ratio of a ramp tripping at 0.93" {detector_figure $path trip_ratio} 0.93 0.003
check "final amplitude with a steeper detector" {detector_figure $path final_amp_v} 0.4 0.002
set t {0 1 2 3 4}
set v {0.0 0.8 1.0 0.8 0.0}
check "parabolic peak between samples" {detector::peak $t $v 0 4 1} 1.0 1e-9
set v {0.0 -0.8 -1.0 -0.8 0.0}
check "parabolic trough" {detector::peak $t $v 0 4 -1} 1.0 1e-9
set path [detector_trace [file join $scratch detector_swap.dat] swap 1]
fails "ready falling at the trip is refused" {detector_figure $path trip_ratio} "*ready is already high*"
set path [detector_trace [file join $scratch detector_drop.dat] tdrop 20e-9]
fails "ready that falls again on the ramp" {detector_figure $path trip_ratio} "*ready falls again*"
set path [detector_trace [file join $scratch detector_never.dat] ratio 2.0]
fails "ready never rising" {detector_figure $path trip_ratio} "ready never rises on the ramp, with det - dref up to 26?.? mV against a trip tap of 170.0 mV"
set path [detector_trace [file join $scratch detector_short.dat] a1 0.45]
fails "det - dref short of vref" {detector_figure $path trip_ratio} "*never reaches vref*"
set path [detector_trace [file join $scratch detector_over.dat] a0 0.55]
fails "det - dref over vref from the start" {detector_figure $path trip_ratio} "*already over vref*"

# static trip on a slow ramp short of the final amplitude
set path [detector_trace [file join $scratch detector_static.dat] a0 0.35 a1 0.45 ratio 0.79]
check "static trip at 0.79 of the final amplitude" {static_figure $path 0.5 static_trip_ratio} 0.79 0.003
check "static trip amplitude" {static_figure $path 0.5 static_trip_amp_v} 0.395 0.002
check "slow ramp rate" {static_figure $path 0.5 static_rate_pct_per_ns} 0.714 0.01
set swapped [detector_trace [file join $scratch detector_static_swap.dat] a0 0.35 a1 0.45 ratio 0.79 swap 1]
fails "static trip with ready falling is refused" {static_figure $swapped 0.5 static_trip_ratio} "*ready is already high*"
set never [detector_trace [file join $scratch detector_static_never.dat] a0 0.35 a1 0.45 ratio 0.95]
fails "slow ramp ending short of the trip" {static_figure $never 0.5 static_trip_ratio} "ready never rises on the ramp*"

# detector post script on good, missing and garbled files
set folder [file join $scratch detector_run]
file mkdir $folder
file copy -force [file join $scratch detector.dat] [file join $folder detector.dat]
file copy -force [file join $scratch detector_static.dat] [file join $folder detector_static.dat]
lassign [detector_script $folder] status output
check "post script exits 0 on a good ramp" {set status} 0
check "post script prints the trip ratio" {regexp -line {^trip_ratio = (\S+)$} $output -> value; set value} 0.86 0.003
check "post script prints the static trip ratio" {regexp -line {^static_trip_ratio = (\S+)$} $output -> value; set value} 0.79 0.003
file delete [file join $folder detector_static.dat]
lassign [detector_script $folder] status output
check "post script fails without the slow ramp" {list $status [string match "*no waveform file*detector_static.dat*" $output]} {1 1}
file copy -force [file join $here cases garbled.dat] [file join $folder detector_static.dat]
lassign [detector_script $folder] status output
check "post script fails on a garbled slow ramp" {list $status [string match "*is not a number*" $output]} {1 1}
file delete [file join $folder detector.dat]
lassign [detector_script $folder] status output
check "post script fails on a missing file" {set status} 1
check "missing file is named" {string match "*no waveform file*" $output} 1
file copy -force [file join $here cases garbled.dat] [file join $folder detector.dat]
lassign [detector_script $folder] status output
check "post script fails on a garbled file" {set status} 1
check "garbled number is named" {string match "*is not a number*" $output} 1
fails "a wake file in place of the detector file" {detector::figures [wave::read [file join $scratch ready.dat]] 1.2} "wave: no column d"

# vref excursion over the ramp: a 3% bump 0.2 ns wide at the base raises
# the mean over the 28 ns ramp by 0.011% of vref, so it reads 2.989%; a dip
# of the same depth lowers the mean as much and reads 2.990%
set path [detector_trace [file join $scratch detector_bump.dat] bump 0.03]
check "vref bump of 3% over the ramp" {detector::vref_move [wave::read $path]} 2.989 0.002
set path [detector_trace [file join $scratch detector_dip.dat] bump -0.03]
check "vref dip of 3% reads as much as the bump" {detector::vref_move [wave::read $path]} 2.990 0.002
set path [detector_trace [file join $scratch detector_bump_early.dat] bump 0.03 tbump 1e-9]
check "vref bump before the ramp is left out" {detector::vref_move [wave::read $path]} 0.0 1e-9
check "vref flat over the ramp" {detector::vref_move [wave::read [file join $scratch detector.dat]]} 0.0 1e-9
set path [drop_column [file join $scratch detector.dat] [file join $scratch detector_no_vref.dat] vref]
fails "a detector file with no vref column" {detector::vref_move [wave::read $path]} "wave: no column vref"
set path [drop_column [file join $scratch detector.dat] [file join $scratch detector_no_ramp.dat] ramp]
fails "a detector file with no ramp column" {detector::vref_move [wave::read $path]} "wave: no column ramp"

# detector post script: the larger excursion of the two ramps
file copy -force [file join $scratch detector.dat] [file join $folder detector.dat]
file copy -force [file join $scratch detector_static.dat] [file join $folder detector_static.dat]
lassign [detector_script $folder] status output
check "post script exits 0 on flat ramps" {set status} 0
check "post script prints no vref excursion on flat ramps" {printed $output vref_move_pct} 0.0 1e-6
detector_trace [file join $folder detector_static.dat] a0 0.35 a1 0.45 ratio 0.79 bump -0.03
lassign [detector_script $folder] status output
check "post script prints the dip on the slow ramp" {printed $output vref_move_pct} 2.990 0.002
check "post script keeps the trip ratio with a dip in vref" {printed $output trip_ratio} 0.86 0.003
drop_column [file join $scratch detector_static.dat] [file join $folder detector_static.dat] vref
lassign [detector_script $folder] status output
check "post script fails without vref on the slow ramp" {list $status [string match "detector: wave: no column vref*" $output]} {1 1}

# bias settling: vref rising from zero with a 0.8 ns time constant comes
# within 1% after tau ln 100, 3.684 ns; from 50% over or under it after
# tau ln 50, 3.130 ns
set path [bias_trace [file join $scratch bias_rise.dat]]
check "vref from zero settles within 1% after tau ln 100" {bias_figure $path vref_settle_ns} 3.684 0.005
check "final vref over the last nanosecond" {bias_figure $path vref_final_mv} 210.0 0.01
set path [bias_trace [file join $scratch bias_over.dat] overshoot 0.5 tau 0.4e-9]
check "vref 50% over settles after tau ln 50" {bias_figure $path vref_settle_ns} 1.565 0.005
set path [bias_trace [file join $scratch bias_under.dat] overshoot -0.5 tau 0.4e-9]
check "vref 50% under settles as late as 50% over" {bias_figure $path vref_settle_ns} 1.565 0.005
set path [bias_trace [file join $scratch bias_settled.dat] overshoot 0.005]
check "vref already within 1% when en rises" {bias_figure $path vref_settle_ns} 0.0 1e-9
set path [bias_trace [file join $scratch bias_en_falls.dat] swap 1]
fails "en falling in place of rising" {bias_figure $path vref_settle_ns} "en never rises*"
set path [bias_trace [file join $scratch bias_en_off.dat] toff 6e-9]
fails "en falling again before the end" {bias_figure $path vref_settle_ns} "en falls again at 5.99*"
set path [bias_trace [file join $scratch bias_slow.dat] tau 5e-9]
fails "vref still moving 1.5% off at the end" {bias_figure $path vref_settle_ns} "vref ends 1.45% off its final value"
set path [bias_trace [file join $scratch bias_late.dat] tau 3.9e-9]
fails "vref settling inside the last nanosecond" {bias_figure $path vref_settle_ns} "*inside the last nanosecond*"
set path [bias_trace [file join $scratch bias_short.dat] stop 2e-9]
fails "run ending under a nanosecond after en" {bias_figure $path vref_settle_ns} "the run ends 0.7 ns after en rises*"
set path [drop_column [file join $scratch bias_rise.dat] [file join $scratch bias_no_vref.dat] vref]
fails "a bias file with no vref column" {bias_figure $path vref_settle_ns} "wave: no column vref"
set path [drop_column [file join $scratch bias_rise.dat] [file join $scratch bias_no_en.dat] en]
fails "a bias file with no en column" {bias_figure $path vref_settle_ns} "wave: no column en"
set path [spoil [file join $scratch bias_rise.dat] [file join $scratch bias_garbled.dat]]
fails "a garbled bias file" {bias_figure $path vref_settle_ns} "*line 4: '*o*' is not a number"

# bias post script
lassign [macro_script bias [file join $scratch bias_rise.dat] bias.dat] status output
check "bias post exits 0 on a settling vref" {set status} 0
check "bias post prints the settling time" {printed $output vref_settle_ns} 3.684 0.005
check "bias post prints the final vref" {printed $output vref_final_mv} 210.0 0.01
lassign [macro_script bias [file join $scratch bias_en_falls.dat] bias.dat] status output
check "bias post fails on a falling en" {list $status [string match "bias: en never rises*" $output]} {1 1}
lassign [macro_script bias [file join $scratch bias_no_vref.dat] bias.dat] status output
check "bias post fails without vref" {list $status [string match "bias: wave: no column vref*" $output]} {1 1}
lassign [macro_script bias [file join $scratch bias_garbled.dat] bias.dat] status output
check "bias post fails on a garbled file" {list $status [string match "*is not a number*" $output]} {1 1}
set folder [file join $scratch bias_empty]
file delete -force $folder
file mkdir $folder
set env(SIGNOFF_DIR) $folder
set env(SIGNOFF_VDD) 1.2
set status [catch {exec tclsh [file join $here .. meas bias.tcl] 2>@1} output]
unset env(SIGNOFF_DIR) env(SIGNOFF_VDD)
check "bias post fails on a missing file" {list $status [string match "bias: wave: no waveform file*bias.dat*" $output]} {1 1}

# loop step: a first-order response with a 1 ns time constant stays
# under its final value, and its 0.5 ns means reach 2% of it (4.4 mV of a
# 20 mV step) from the window at 1.5 ns
set path [loop_trace [file join $scratch loop_first.dat]]
check "first-order step has no overshoot" {loop_figure $path overshoot_pct} 0.0 0.05
check "first-order step of 10% of a 200 mV vref" {loop_figure $path step_mv} 20.0 0.05
check "first-order step settles within 2% after 1.5 ns" {loop_figure $path settled_ns} 1.5 0.01
check "detector held within 2% for the 4 ns before the step" {loop_figure $path settled_before_step_ns} 4.0 0.01
check "step found where ibias has moved 5% of the way" {loop_figure $path step_ns} 12.005 0.001
set path [loop_trace [file join $scratch loop_held3.dat] tsettle 3e-9]
check "detector held within 2% for 3 ns" {loop_figure $path settled_before_step_ns} 3.0 0.01

# overshoot held for 2 ns, so the half-nanosecond means keep all of it
set path [loop_trace [file join $scratch loop_over30.dat] shape {0 0 1e-9 1.3 3e-9 1.3 5e-9 1.0}]
check "30% overshoot" {loop_figure $path overshoot_pct} 30.0 1.0
check "30% overshoot settles after 3.5 ns" {loop_figure $path settled_ns} 3.5 0.01
set path [loop_trace [file join $scratch loop_peaks_30_10.dat] shape {0 0 0.5e-9 1.3 1.5e-9 1.3 2e-9 1.0 3e-9 1.0 3.5e-9 1.1 4.5e-9 1.1 5e-9 1.0}]
check "30% then 10% overshoot reads the first" {loop_figure $path overshoot_pct} 30.0 1.0
set path [loop_trace [file join $scratch loop_peaks_10_30.dat] shape {0 0 0.5e-9 1.1 1.5e-9 1.1 2e-9 1.0 3e-9 1.0 3.5e-9 1.3 4.5e-9 1.3 5e-9 1.0}]
check "10% then 30% overshoot reads the second" {loop_figure $path overshoot_pct} 30.0 1.0
set path [loop_trace [file join $scratch loop_down.dat] istep 0.9 shape {0 0 1e-9 1.3 3e-9 1.3 5e-9 1.0}]
check "30% overshoot of a step down" {loop_figure $path overshoot_pct} 30.0 1.0
check "step down is negative" {loop_figure $path step_mv} -20.0 0.05

# refusals
set path [loop_trace [file join $scratch loop_unsettled.dat] tsettle 0]
fails "detector 5% off vref at the step" {loop_figure $path overshoot_pct} "the detector is \[45\].?% off vref 0.5 ns before the step*"
set path [loop_trace [file join $scratch loop_short_hold.dat] tsettle 1.5e-9]
fails "detector within 2% for only 1.5 ns" {loop_figure $path overshoot_pct} "*within 2% for only 1.5 ns of the 2 ns needed"
set path [loop_trace [file join $scratch loop_late_start.dat] start 11e-9]
fails "trace starting 1 ns before the step" {loop_figure $path overshoot_pct} "the trace holds only 1.0 ns*"
set path [loop_trace [file join $scratch loop_wrong_sign.dat] shape {0 0 1e-9 -1.0}]
fails "detector stepping against ibias" {loop_figure $path overshoot_pct} "the detector moves by -2?.?? mV, against the step of ibias"
set path [loop_trace [file join $scratch loop_tiny.dat] shape {0 0 1e-9 0.04}]
fails "detector step under 1 mV" {loop_figure $path overshoot_pct} "the detector steps by only 0.\[78\]?? mV, under 1 mV"
set path [loop_trace [file join $scratch loop_still_moving.dat] shape {0 0 3e-9 0 8e-9 3.0}]
fails "detector still moving at the end" {loop_figure $path overshoot_pct} "*still more than 2% off its final*"
set path [loop_trace [file join $scratch loop_no_step.dat] istep 1.0]
fails "ibias that never steps" {loop_figure $path overshoot_pct} "ibias does not step*"
set path [loop_trace [file join $scratch loop_short_run.dat] stop 15e-9]
fails "run ending 3 ns after the step" {loop_figure $path overshoot_pct} "*under the 4 ns that the final value needs"
set path [loop_trace [file join $scratch loop_no_ibias.dat] noibias 1]
fails "loop file with no ibias column" {loop_figure $path overshoot_pct} "wave: no column ibias"

# loop post script
set folder [file join $scratch loop_run]
file mkdir $folder
file copy -force [file join $scratch loop_over30.dat] [file join $folder loop.dat]
lassign [loop_script $folder] status output
check "loop post exits 0 on a settled step" {set status} 0
check "loop post prints the overshoot" {printed $output overshoot_pct} 30.0 1.0
check "loop post prints how long the detector held before the step" {printed $output settled_before_step_ns} 4.0 0.01
file copy -force [file join $scratch loop_unsettled.dat] [file join $folder loop.dat]
lassign [loop_script $folder] status output
check "loop post fails on an unsettled detector" {list $status [string match "loop: the detector is \[45\].?% off vref*" $output]} {1 1}
file copy -force [file join $here cases loop_garbled.dat] [file join $folder loop.dat]
lassign [loop_script $folder] status output
check "loop post fails on a garbled file" {list $status [string match "*is not a number*" $output]} {1 1}
file delete [file join $folder loop.dat]
lassign [loop_script $folder] status output
check "loop post fails on a missing file" {list $status [string match "*no waveform file*" $output]} {1 1}

puts "meas: $passed passed, $failed failed"
exit [expr {$failed > 0}]
