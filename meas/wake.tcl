# wake bench figures from the waveforms that the deck wrote
source [file join [file dirname [info script]] wave.tcl]

if {![info exists env(SIGNOFF_DIR)] || ![info exists env(SIGNOFF_VDD)]} {
    puts stderr "wake: SIGNOFF_DIR and SIGNOFF_VDD must be set"
    exit 1
}
if {[catch {
    set data [wave::read [file join $env(SIGNOFF_DIR) wake.dat]]
    set figures [wave::macro_figures $data $env(SIGNOFF_VDD) enfall]
} message]} {
    puts stderr "wake: $message"
    exit 1
}
foreach name {wake_ns ready_ratio phase_deg amp_ratio amp_v envelope env_min_after_ready tail_peak_ma det_drift_pct_per_ns period_ps ready_rises} {
    puts [format "%s = %.6g" $name [dict get $figures $name]]
}
foreach k {1 2 3 4} phase [dict get $figures phases] {
    puts [format "phase%d_deg = %.4g" $k $phase]
}
