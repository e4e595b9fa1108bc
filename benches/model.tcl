set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas model.tcl]

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

set mode [lindex $argv 0]
if {$mode ni {compare curves}} {
    fail "usage: tclsh benches/model.tcl compare|curves"
}
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name must be set"
    }
}
set folder [file normalize $env(SIGNOFF_DIR)]
set vdd $env(SIGNOFF_VDD)
set osdi [file join $root build model tutqo.osdi]
if {![file readable $osdi]} {
    fail "no compiled model build/model/tutqo.osdi; make model builds it"
}
set load [list ".control" "pre_osdi $osdi" ".endc"]
cd $folder

# deck around a fragment, with the corner's models and cells
proc deck {name fragment before after} {
    global root folder env
    set path [file join $folder $name.sp]
    set handle [open $path w]
    puts $handle "* model bench: $name"
    puts $handle ".include $env(SIGNOFF_HEADER)"
    puts $handle ".include $env(SIGNOFF_NETLIST)"
    puts $handle ".include [file join $root spice tutqo.spice]"
    puts $handle ".include [file join $root benches divider_load.spice]"
    foreach line $before {
        puts $handle $line
    }
    puts $handle ".include [file join $root benches model $fragment.spice]"
    foreach line $after {
        puts $handle $line
    }
    puts $handle ".end"
    close $handle
    return $path
}

# one ngspice run; an error line voids it
proc simulate {name fragment {before {}} {after {}}} {
    global folder
    set path [deck $name $fragment $before $after]
    set log [file join $folder $name.log]
    set failed [catch {exec ngspice -b $path >& $log}]
    set handle [open $log r]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[regexp -nocase {^error|\merror:|too small|aborted|not found|cannot} $line]} {
            fail "$name: $line (see $log)"
        }
    }
    if {$failed} {
        fail "$name: ngspice failed, see $log"
    }
    return $text
}

# varactor c-v and the tank of each band
proc blocks {} {
    global vdd
    set text [simulate varactor varactor]
    append text \n [simulate tank tank]
    set points {}
    set resonances [dict create]
    foreach line [split $text \n] {
        if {[regexp {^cv (\S+) (\S+) (\S+)$} $line -> vt vg c]} {
            lappend points $vt $vg $c
        } elseif {[regexp {^resonance (\d) (\S+) (\S+)$} $line -> code vt f]} {
            dict set resonances $code $vt $f
        }
    }
    if {[llength $points] != 135} {
        error "varactor: [expr {[llength $points] / 3}] c-v points, not 45"
    }
    set varactor [model::fit_cv $points]
    set node02 [model::node_capacitance $varactor 0.2 $vdd]
    set node09 [model::node_capacitance $varactor 0.9 $vdd]
    set result [dict create varactor $varactor]
    foreach code {0 1 2 3} {
        foreach vt {0.2 0.9} {
            if {![dict exists $resonances $code $vt]} {
                error "tank: no resonance for band $code at $vt V"
            }
        }
        dict set result tank$code [model::tank [dict get $resonances $code 0.2] $node02 \
            [dict get $resonances $code 0.9] $node09]
    }
    return $result
}

# model card from the block parameters and the envelope
proc card {blocks envelope} {
    set varactor [dict get $blocks varactor]
    set lines [list ".model tutqo_model tutqo" \
        "+ inductance=[dict get $blocks tank1 inductance]"]
    foreach code {0 1 2 3} {
        lappend lines "+ band_capacitance_$code=[dict get $blocks tank$code fixed]"
    }
    lappend lines \
        "+ varactor_cmin=[dict get $varactor cmin] varactor_cox=[dict get $varactor cox]" \
        "+ varactor_threshold=[dict get $varactor threshold] varactor_body=[dict get $varactor body]" \
        "+ varactor_slope=[dict get $varactor slope] varactor_knee=[dict get $varactor knee]"
    dict for {name value} $envelope {
        lappend lines "+ $name=$value"
    }
    return $lines
}

if {[catch {set parameters [blocks]} message]} {
    fail $message
}

# amplitude a side where the detector reaches its reference and the trip
# tap, on a tone ramp
proc level {} {
    global root
    set text [simulate level level \
        [list ".param vt=0.55 code0=0 code1=0 clkon=0 ib=100u tstep=1 vstep=1 istep=1" \
            ".include [file join $root benches stimulus.spice]" \
            ".include [file join $root benches detector_circuit.spice]"]]
    foreach name {locate_amp_v trip_amp_v} {
        if {![regexp "$name\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]
                || [catch {expr {$value > 0}} good] || !$good} {
            error "level: no $name"
        }
        dict set result $name $value
    }
    return $result
}

if {[catch {set detector [level]} message]} {
    fail $message
}

if {$mode eq "curves"} {
    set side [dict get $detector locate_amp_v]
    set regulated [expr {2.0 * $side}]

    set text [simulate curves curves $load [concat \
        [card $parameters [dict create collector_drop 0 regulated_amplitude $regulated]] \
        [list ".nodeset v(amp)=$regulated"]]]
    if {[catch {
        set rows [dict create]
        foreach code {0 1 2 3} {
            set data [wave::read [file join $folder curve_$code.dat]]
            dict set rows $code [list [wave::time $data] [wave::column $data v(freq)]]
        }
        set figures [model::curves $rows]
    } message]} {
        fail "curves: $message"
    }
    set handle [open [file join $folder curves.csv] w]
    puts $handle "band,vtune_v,freq_ghz,kvco_mhz_per_v"
    foreach {code vt f kvco} [dict get $figures table] {
        puts $handle [format "%d,%.3f,%.6f,%.2f" $code $vt $f $kvco]
    }
    close $handle
    puts [format "amplitude_v = %.4g" $regulated]
    foreach name {fmin_ghz fmax_ghz overlap_mhz kvco_max_mhz_per_v} {
        puts [format "%s = %.6g" $name [dict get $figures $name]]
    }
    exit 0
}

# transistors in band 1; the first run is the start-up run
set tstop 14e-9
set window 1e-9
foreach vt {0.55 0.2 0.9} {
    simulate startup_$vt startup [list ".param vt=$vt tstop=$tstop"]
    set saved [file join $folder startup_$vt.dat]
    file rename -force [file join $folder startup.dat] $saved
    if {[catch {
        set data [wave::read $saved]
        set t [wave::time $data]
        set d1 [wave::column $data d1]
        set end [lindex $t end]
        set from [expr {$end - $window}]
        set measured($vt) [expr {1.0 / [wave::period $t $d1 $from $end]}]
        if {$vt == 0.55} {
            set start [model::startup $data $vdd $window]
        }
    } message]} {
        fail "startup at $vt V: $message"
    }
}

# the model from power-down at the same three points
set envelope [dict create]
foreach name {collector_drop growth_rate start_amplitude regulated_amplitude} {
    dict set envelope $name [dict get $start $name]
}
dict set envelope ready_amplitude [expr {[dict get $start regulated_amplitude]
    * [dict get $detector trip_amp_v] / [dict get $detector locate_amp_v]}]
set text [simulate model model [concat $load [list ".param vt=0.55 tstop=$tstop"]] \
    [card $parameters $envelope]]
foreach line [split $text \n] {
    if {[regexp {^model (\S+) (\S+) (\S+) (\S+)$} $line -> vt f a twake]} {
        set modelled($vt) [expr {$f * 1e9}]
        set model_wake($vt) $twake
    }
}
set pairs {}
foreach vt {0.2 0.55 0.9} {
    if {![info exists modelled($vt)] || ![string is double -strict $model_wake($vt)]} {
        fail "model: no frequency or wake-up at $vt V"
    }
    lappend pairs $modelled($vt) $measured($vt)
}
if {[catch {set worst [model::worst_error $pairs]} message]} {
    fail $message
}

foreach vt {0.2 0.55 0.9} {
    set key [string map {. {}} $vt]
    puts [format "model_ghz_%s = %.6g" $key [expr {$modelled($vt) / 1e9}]]
    puts [format "transistor_ghz_%s = %.6g" $key [expr {$measured($vt) / 1e9}]]
}
puts [format "amplitude_v = %.4g" [dict get $start regulated_amplitude]]
puts [format "growth_per_ns = %.4g" [expr {[dict get $start growth_rate] * 1e-9}]]
puts [format "wake_model_ns = %.4g" [expr {$model_wake(0.55) * 1e9}]]
puts [format "wake_transistor_ns = %.4g" [expr {[dict get $start wake] * 1e9}]]
puts [format "cv_rms_ff = %.3g" [expr {[dict get $parameters varactor rms] * 1e15}]]
puts [format "freq_err_pct = %.4g" $worst]
