# figures of the mode-change benches, final window at the end of the run;
# the detector drift and tail current appear where the deck wrote their columns
source [file join [file dirname [info script]] wave.tcl]

if {![info exists env(SIGNOFF_DIR)] || ![info exists env(SIGNOFF_VDD)]} {
    puts stderr "modes: SIGNOFF_DIR and SIGNOFF_VDD must be set"
    exit 1
}
if {[catch {
    set data [wave::read [file join $env(SIGNOFF_DIR) modes.dat]]
    set figures [wave::macro_figures $data $env(SIGNOFF_VDD) end optional]
    if {[dict exists $data column kick]} {
        set kick [wave::kick_pattern $data]
    }
} message]} {
    puts stderr "modes: $message"
    exit 1
}
if {[info exists kick]} {
    foreach k {1 2 3 4} value [dict get $kick values] {
        puts [format "kick%d_mv = %.4g" $k [expr {$value * 1e3}]]
    }
}
foreach name {phase_deg amp_ratio ready_ratio wake_ns amp_v envelope env_min_after_ready ready_rises tail_peak_ma det_drift_pct_per_ns} {
    if {[dict exists $figures $name]} {
        puts [format "%s = %.6g" $name [dict get $figures $name]]
    }
}
