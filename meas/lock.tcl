# lock bench figures, and the check that the kick set the wanted pattern
source [file join [file dirname [info script]] wave.tcl]

if {![info exists env(SIGNOFF_DIR)] || ![info exists env(SIGNOFF_VDD)]} {
    puts stderr "lock: SIGNOFF_DIR and SIGNOFF_VDD must be set"
    exit 1
}
if {[catch {
    set data [wave::read [file join $env(SIGNOFF_DIR) lock.dat]]
    set kick [wave::kick_pattern $data]
    set tails [wave::kick_tails $data]
    set figures [wave::macro_figures $data $env(SIGNOFF_VDD) end]
} message]} {
    puts stderr "lock: $message"
    exit 1
}
foreach k {1 2 3 4} value [dict get $kick values] {
    puts [format "kick%d_mv = %.4g" $k [expr {$value * 1e3}]]
}
foreach k {1 2 3 4} current $tails {
    puts [format "tail_kick_ma_%d = %.4g" $k [expr {$current * 1e3}]]
}
if {![dict get $kick ok]} {
    puts stderr "lock: the kick did not set core 3 against cores 1, 2 and 4"
    exit 1
}
foreach name {phase_deg amp_ratio ready_ratio wake_ns amp_v envelope env_min_after_ready tail_peak_ma det_drift_pct_per_ns ready_rises} {
    puts [format "%s = %.6g" $name [dict get $figures $name]]
}
