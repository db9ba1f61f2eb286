# FLOORPLAN (um)
# The core keeps its own origin. The three leaves stand above Cint, tops on the core's vdd bar: the
# comparator at the reset switch's corner, the bias beside it, the one-shot at the far end, where pulse
# leaves. The tracks between blocks run in Metal4 above the core.
set leaves {lfc_comparator XCMP lfc_bias XBIAS lfc_oneshot XOSH}
set leaf_x0 23.2      ;# clear of the core's vrst line
set leaf_gap 0.6
set track_y0 126.3    ;# first Metal4 track, above the core's pins
set track_pitch 0.6
set out build/layout

# HELPERS
source layout/draw.tcl

proc via {cut x y lower ldir upper udir} {
    foreach {layer dir} [list $lower $ldir $upper $udir] {
        if {$dir eq "h"} { rect $layer [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}] }
        if {$dir eq "v"} { rect $layer [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}] }
    }
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc bounds {inst} {
    select cell $inst
    set b [box values]
    select clear
    return $b
}

# The centre of a child's label box.
proc centre {term} {
    box values -100000 -100000 -100000 -100000
    findlabel $term
    lassign [box values] x1 y1 x2 y2
    if {$x1 == -100000 && $y1 == -100000} { error "no label $term" }
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# Puts a child down with its lower left corner at x y.
proc put {cell inst x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent 0 0
    identify $inst
    select cell $inst
    move to [um $x] [um $y]
    select clear
    return [bounds $inst]
}

# The bias is read as it is, because Magic drops the EXTBlock layer over its rppd when it reads a cell to edit.
gds readonly true
gds read $out/lfc_bias.gds
gds readonly false
foreach cell {lfc_core lfc_comparator lfc_oneshot} { gds read $out/$cell.gds }
load lfc_channel
box values 0 0 0 0
units microns

# PLACEMENT
# The core keeps its own coordinates, in which Cint's top and its vdd bar are given below.
box values 0 0 0 0
getcell lfc_core child 0 0 parent 0 0
identify XCORE
select clear
set core [bounds XCORE]
lassign [centre XCORE/vdd] vx vy
set rail_top [expr {$vy + 0.2}]
set x $leaf_x0
foreach {cell inst} $leaves {
    set b [put $cell $inst 0 0]
    set w [expr {[lindex $b 2] - [lindex $b 0]}]
    select cell $inst
    move to [um $x] [um [expr {$rail_top - ([lindex $b 3] - [lindex $b 1])}]]
    select clear
    set box($inst) [bounds $inst]
    set x [expr {$x + $w + $leaf_gap}]
}
if {$x - $leaf_gap > [lindex $core 2] + 1e-3} { error "leaves run past the core's right edge ([expr {$x - $leaf_gap}])" }
set cap_top 96.17      ;# top of Cint's bottom plates, Metal5
foreach inst {XCMP XBIAS XOSH} {
    if {[lindex $box($inst) 1] < $cap_top + 1.0} { error "$inst comes down onto Cint" }
}

# SUPPLIES
# vdd: one Metal4 bar along the leaves' vdd bars, from the end of the core's.
set leaves_right [lindex $box(XOSH) 2]
set core_vdd_end 18.46 ;# right end of the core's vdd bar
rect m4 [expr {$core_vdd_end - 0.5}] [expr {$rail_top - 0.4}] $leaves_right $rail_top
# vss: Metal5 straps from Cint's bottom plates up to each leaf's vss bar.
foreach {inst sx} {XCMP 3.0 XBIAS 4.0 XOSH 2.0} {
    set x [expr {[lindex $box($inst) 0] + $sx}]
    set y [expr {[lindex $box($inst) 1] + 0.5}]
    rect m5 [expr {$x - 0.5}] [expr {$cap_top - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.4}]
    via via4 $x $y m4 h m5 v
}

# TRACKS
# Each net's stubs rise in Metal3 to its Metal4 track. Ports rise to the top edge instead.
set nets {
    en    {XCORE/en XCMP/en XBIAS/en XOSH/en}
    ramp  {XCORE/ramp XCMP/inp}
    rst   {XCORE/rst XOSH/rst}
    nbias {XCMP/nbias XBIAS/nbias XOSH/nbias}
    trig  {XCMP/out XOSH/trig}
}
set ports {pd_sig XCORE/pd_sig pd_amb XCORE/pd_amb vrst XCORE/vrst vth XCMP/inn ibias XBIAS/ibias pulse XOSH/pulse}
set n 0
foreach {net terms} $nets {
    set ty [expr {$track_y0 + $n * $track_pitch}]
    set xs {}
    foreach term $terms {
        lassign [centre $term] px py
        rect m3 [expr {$px - 0.15}] [expr {$py - 0.1}] [expr {$px + 0.15}] [expr {$ty + 0.15}]
        via via3 $px $ty m3 v m4 h
        lappend xs $px
    }
    set xs [lsort -real $xs]
    rect m4 [expr {[lindex $xs 0] - 0.15}] [expr {$ty - 0.15}] [expr {[lindex $xs end] + 0.15}] [expr {$ty + 0.15}]
    set track($net) [list [lindex $xs 0] $ty]
    incr n
}
set top [expr {$track_y0 + $n * $track_pitch + 0.2}]

# PORTS
proc label_port {name layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make
}
foreach {name term} $ports {
    lassign [centre $term] px py
    rect m3 [expr {$px - 0.15}] [expr {$py - 0.1}] [expr {$px + 0.15}] $top
    label_port $name m3 $px [expr {$top - 0.3}]
}
lassign [centre XCORE/en] ex ey
rect m3 [expr {$ex - 0.15}] $ey [expr {$ex + 0.15}] $top
label_port en m3 $ex [expr {$top - 0.3}]
label_port vdd m4 $core_vdd_end [expr {$rail_top - 0.2}]
lassign [centre XCORE/vss] sx sy
rect m4 [expr {$sx - 0.5}] [expr {$sy - 0.2}] [expr {$sx + 0.5}] [expr {$sy + 0.2}]
label_port vss m4 $sx $sy
# Inner nets keep their names in the extracted netlist, where the benches probe them.
foreach net {ramp rst trig nbias} {
    lassign $track($net) lx ly
    box values [um [expr {$lx - 0.1}]] [um [expr {$ly - 0.1}]] [um [expr {$lx + 0.1}]] [um [expr {$ly + 0.1}]]
    label $net c m4
}

# CHECK AND WRITE
select top cell
drc check
drc catchup
set errors [drc listall why]
puts "magic drc: [expr {[llength $errors] / 2}] rule(s) broken"
foreach {why boxes} $errors { puts "  $why: [llength $boxes] at $boxes" }
set b [box values]
puts "lfc_channel: [format %.2f [expr {([lindex $b 2] - [lindex $b 0]) * ([lindex $b 3] - [lindex $b 1])}]] um2"
file mkdir $out
gds write $out/lfc_channel.gds
if {[llength $errors] > 0} { exit 1 }
quit -noprompt
