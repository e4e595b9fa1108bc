# tutqo_core in Magic, run by make layout from the project root

set npn_gds build/layout/npn13G2_nx2.gds
set out_gds build/gds/tutqo_core.gds

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# kit devices
# the kit's Magic npn generator gives GDS that the DRC deck refuses, so the
# two-emitter npn13G2 comes from the kit's KLayout PCell, kept as drawn
gds readonly true
gds read $npn_gds

# diff_gate_space 0.5 keeps the guard ring's pSD clear of the gates (pSD.j needs
# 0.3, the default gives 0.22) and takes 2 fF off each collector. The ring's bar
# along the gate strap has no metal1 and only a few contacts, and half-length
# source and drain vias keep the tuning node away from the strap, for 1.5 fF more.
set varactor [magic::gencell_makecell sg13g2::sg13_lv_nmos w 2 l 0.3 nf 35 \
    guard 1 diff_gate_space 0.5 full_metal 0 gtc 0 conn_gates 1 gate_ring 0 \
    topc 1 botc 0 doports 0 viasrc 50 viadrn 50]
set dummy [magic::gencell_makecell sg13g2::sg13_lv_nmos w 2 l 0.3 nf 2 \
    guard 1 diff_gate_space 0.5 full_metal 1 conn_gates 1 gate_ring 0 topc 1 botc 0 \
    doports 0 viasrc 0 viadrn 0 viagate 0]

# half core, left of the axis
# the varactor runs along y with its gate strap facing the npn13G2, whose
# collector bar lines up with the strap's middle via pad
set xv -11.4
set xn -5.525
set yn -1.24
# the end dummies share the varactor's guard bar, 12.56 + 1.34 - 0.3 from its centre
set yd 13.6
set edge_x -13.6
set edge_y 15.2

load tutqo_core_half
box values 0 0 0 0
getcell $varactor 90 child 0 0 parent $xv 0
getcell $dummy 90 child 0 0 parent $xv $yd
getcell $dummy 90 child 0 0 parent $xv -$yd
getcell npn13G2_nx2 child 0 0 parent $xn $yn

# dummies shorted to their guard ring
foreach y [list $yd -$yd] {
    rect metal1 [expr {$xv - 2.005}] [expr {$y - 1.27}] [expr {$xv + 2.005}] [expr {$y + 1.27}]
}

# contacts on the ring's bar by the gate strap, 6 apart for LU.d1
foreach y {-9.0 -3.0 3.0 9.0} {
    rect psc [expr {$xv + 1.775}] [expr {$y - 0.15}] [expr {$xv + 2.075}] [expr {$y + 0.15}]
}

# substrate ring of the npn13G2 contacted, and tied to the varactor ring
rect psc -8.575 -4.27 -0.625 -3.97
rect psc -8.575 1.94 -0.625 2.24
rect psc -8.575 -4.27 -8.275 2.24
rect psc -0.925 -4.27 -0.625 2.24
rect metal1 [expr {$xv + 1.775}] -3.15 -8.275 -2.85

# tuning node: every source and drain stripe on one metal2 bar, joined across the core on metal3
rect metal2 [expr {$xv - 0.96}] -12.0 [expr {$xv - 0.3}] 12.0
rect via2 [expr {$xv - 0.9}] -11.5 [expr {$xv - 0.36}] -10.5
rect metal3 [expr {$xv - 0.9}] -11.5 0 -10.5

# collector: npn13G2 collector bar straight to the middle of the varactor gate strap
# the strap is widened on metal2 and fed at its middle, for about 0.2 ohm to
# the far gates against 0.6 as generated
rect metal2 [expr {$xv + 0.98}] -11.9 [expr {$xv + 1.75}] 11.9
rect metal2 [expr {$xv + 0.98}] -0.78 -6.7 0.78
rect metal2 [expr {$xv + 0.98}] -0.22 -2.75 0.22
rect via1 -6.3 -0.17 -2.9 0.17

# base, brought below the npn13G2 on metal2
rect metal1 -5.1 -3.3 -4.1 -2.26
rect via1 -4.85 -3.2 -4.35 -2.7
rect metal2 -5.0 -5.5 -4.2 -2.6

# emitter bar to the axis, where the mirrored half joins it
rect metal2 -2.75 -2.025 0 -0.47

# ground strap along the inner edge, over the lower dummy
rect metal1 $edge_x -$edge_y 0 [expr {-$edge_y + 0.8}]

# core: the half and its mirror image about the axis
load tutqo_core_pair
box values 0 0 0 0
getcell tutqo_core_half child 0 0 parent 0 0
getcell tutqo_core_half h child 0 0 parent 0 0

# top: four cores at quarter turns about the centre, each with its axis
# pointing out towards its coil port
set core_x [expr {0.5 - $edge_x}]
set core_y [expr {0.5 + $edge_y}]

proc turn {quarter x y} {
    # magic turns clockwise
    for {set i 0} {$i < $quarter} {incr i} {
        set t $x
        set x $y
        set y [expr {-$t}]
    }
    return [list $x $y]
}

load tutqo_core
box values 0 0 0 0
for {set k 0} {$k < 4} {incr k} {
    lassign [turn $k $core_x $core_y] x y
    getcell tutqo_core_pair [expr {90 * $k}] child 0 0 parent $x $y
}

# ground straps meet in the centre
rect metal1 -1.0 -1.0 1.0 1.0

# ports, named as in the schematic
# a label needs its metal in the top cell itself, so each port gets a patch
# painted over the wire of its net
proc port {name layer k x y} {
    global core_x core_y
    lassign [turn $k [expr {$x + $core_x}] [expr {$y + $core_y}]] px py
    rect $layer [expr {$px - 0.2}] [expr {$py - 0.2}] [expr {$px + 0.2}] [expr {$py + 0.2}]
    box values $px $py $px $py
    label $name center $layer
}

for {set k 0} {$k < 4} {incr k} {
    set n [expr {$k + 1}]
    port c${n}p metal2 $k -7.5 0
    port c${n}n metal2 $k 7.5 0
    port b${n}p metal2 $k -4.6 -5.0
    port b${n}n metal2 $k 4.6 -5.0
    port e$n metal2 $k 0 -1.25
    port vt$n metal3 $k 0 -11.0
}
port vss metal1 0 -$core_x -$core_y

select top cell
file mkdir [file dirname $out_gds]
gds write $out_gds
quit -noprompt
