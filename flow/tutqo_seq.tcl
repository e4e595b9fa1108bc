set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow reports.tcl]

proc stop {message} {
    puts stderr "flow: $message"
    exit 1
}

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || ![file isdirectory $env($name)]} {
        stop "$name is not set to a folder"
    }
}
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set folder [file normalize $env(SIGNOFF_DIR)]
} else {
    set folder [file join $root build flow]
}
set platform [file join $env(FLOW_HOME) platforms ihp-sg13g2]
set lib [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib]
foreach path [list $platform/make_tracks.tcl \
        $lib/sg13g2_stdcell_slow_1p08V_125C.lib $lib/sg13g2_stdcell_fast_1p32V_m40C.lib \
        $lib/sg13g2_stdcell_typ_1p20V_25C.lib] {
    if {![file exists $path]} {stop "no file $path"}
}

# a fresh run each time
file mkdir $folder
foreach sub {logs objects reports results} {
    file delete -force [file join $folder $sub]
}

# tracks on the cells' grid for Metal1 to Metal5, the platform's above
set handle [open [file join $folder make_tracks.tcl] w]
puts $handle "# written by flow/tutqo_seq.tcl"
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    puts $handle "make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42"
}
set tracks [open $platform/make_tracks.tcl]
foreach line [split [read $tracks] \n] {
    if {[regexp {^make_tracks TopMetal} $line]} {puts $handle $line}
}
close $tracks
close $handle
set handle [open [file join $folder fastroute.tcl] w]
puts $handle "# written by flow/tutqo_seq.tcl"
puts $handle {set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3}
puts $handle {set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)}
close $handle

set handle [open [file join $folder config.mk] w]
puts $handle [string map [list @ROOT@ $root @LIB@ $lib @RUN@ $folder] {# written by flow/tutqo_seq.tcl
export DESIGN_NAME = tutqo_seq
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = @ROOT@/rtl/tutqo_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = @ROOT@/flow/tutqo_seq.sdc

export CORNERS = slow fast
export SLOW_LIB_FILES = @LIB@/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = @LIB@/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = @LIB@/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(TYP_LIB_FILES)
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

export DIE_AREA = 0 0 100 100
export CORE_AREA = 17.5 17.5 82.5 82.5
export PLACE_DENSITY = 0.6
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export MAKE_TRACKS = @RUN@/make_tracks.tcl
export FASTROUTE_TCL = @RUN@/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export POST_FINAL_REPORT_TCL = @ROOT@/flow/corners.tcl
}]
close $handle

# the flow, on two threads at most
foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {unset -nocomplain env($name)}
set log [file join $folder flow.log]
set start [clock seconds]
set failed [catch {
    exec make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $folder config.mk] \
        WORK_HOME=$folder NUM_CORES=2 finish >& $log
}]
set seconds [expr {[clock seconds] - $start}]
if {$failed} {
    set handle [open $log]
    set lines [split [string trimright [read $handle]] \n]
    close $handle
    stop "the flow failed after $seconds s, see $log:\n[join [lrange $lines end-15 end] \n]"
}

set reports [file join $folder reports ihp-sg13g2 tutqo_seq base]
set logs [file join $folder logs ihp-sg13g2 tutqo_seq base]
if {[catch {
    set slack [flowrpt::corner_slack [file join $reports 6_corners.rpt] {slow fast}]
    flowrpt::agrees $slack [flowrpt::finish_slack [file join $reports 6_finish.rpt]]
    set violations [flowrpt::route_violations [file join $logs 5_2_route.log] \
        [file join $reports 5_route_drc.rpt]]
} message]} {
    puts stderr $message
    exit 1
}
puts "slack_slow_ns = [flowrpt::worst $slack slow]"
puts "slack_fast_ns = [flowrpt::worst $slack fast]"
puts "route_violations = $violations"
