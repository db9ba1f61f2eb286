# DEVICE SIZES (um)
set diode_w 2         ;# diode unit, as each nbias copy
set diode_l 2
set line_w 0.5        ;# rppd line, with the cap filters kicks from the copies
set line_l 10
set cap_w 4           ;# line decoupling
set cap_l 4
set pin_w 0.5         ;# pin switch, low leakage at minimum length
set pin_l 0.13
set off_w 0.3         ;# nbias pull-down
set off_l 0.13
set inv_w 0.3         ;# en inverter, both devices
set inv_l 0.13

# ARRAY ORDER
# Left: the rppd line standing, ndiode end down. Right column from the bottom: substrate tap, diode with the
# pin switch beside it, the pull-down and the inverter's nMOS with its pMOS above, a tap, and the cap at the
# line's nbias end.

# FLOORPLAN (um)
set cell_w 8.0
set cell_h 13.2
set line_x 0.95       ;# left edge of the line's poly
set line_y 1.6
set col_x 2.6         ;# left edge of the right column
set row_y 4.2         ;# pull-down and inverter's nMOS
set pmos_y 5.7        ;# inverter's pMOS, its well's bottom edge
set cap_y 8.1
set out build/layout

# Metal3 tracks: ports reach the top edge, vdd and vss end on their bars.
set track_x {nbias 1.2 ibias 6.3 en 7.3 vdd 4.95 vss 4.6}

# HELPERS
source layout/draw.tcl

# A 0.2 um cut, each metal stretched along its own wire (h or v).
proc via {cut x y lower ldir upper udir} {
    foreach {layer dir} [list $lower $ldir $upper $udir] {
        if {$dir eq "h"} { rect $layer [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}] }
        if {$dir eq "v"} { rect $layer [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}] }
    }
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Metal1 up to Metal3, on pads that enclose the cuts and meet Metal2's minimum area.
proc stack {x y} {
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    via via1 $x $y m1 v m2 v
    via via2 $x $y m2 v m3 v
}

# Generates a device, mirrors it if asked, puts its lower left corner at x y and checks the size drawn.
proc place {inst device x y flip args} {
    box position [um $x] [um $y]
    magic::gencell sg13g2::$device $inst {*}$args
    select cell $inst
    if {$flip} { sideways }
    select cell $inst
    move to [um $x] [um $y]
    set b [box values]
    select clear
    set drawn [cellname list property [instance list celldef $inst] parameters]
    foreach {key value} $args {
        if {$key in {w l} && abs([dict get $drawn $key] - $value) > 1e-6} {
            error "$inst drawn with $key = [dict get $drawn $key], asked for $value"
        }
    }
    return $b
}

# Diffusion tap: contact strip, implant around it, Metal1 along it.
proc tap {contact implant x1 y1 x2 y2} {
    rect $contact $x1 $y1 $x2 $y2
    rect $implant [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    if {$x2 - $x1 > $y2 - $y1} {
        rect m1 [expr {$x1 - 0.05}] $y1 [expr {$x2 + 0.05}] $y2
    } else {
        rect m1 $x1 [expr {$y1 - 0.05}] $x2 [expr {$y2 + 0.05}]
    }
}

# Tracks are painted last, over every point they reach.
proc reach {name y} { lappend ::ty($name) $y }

load lfc_bias
box values 0 0 0 0
units microns
foreach {name x} $track_x { set tx($name) $x ; set ty($name) {} }
# Small devices come without vias: Metal1 strips 0.26 wide, gate pad on top, wired by hand.
set small {botc 0 viasrc 0 viadrn 0 viagate 0}

# LINE AND DIODE
place RLINE rppd $line_x $line_y 0 w $line_w l $line_l bar 0 guard 0
lassign [pin RLINE/R1] r1x r1y
lassign [pin RLINE/R2] r2x r2y
# The generator's end pads are under Metal2's minimum area.
foreach y [list $r1y $r2y] { rect m2 [expr {$r1x - 0.2}] [expr {$y - 0.225}] [expr {$r1x + 0.2}] [expr {$y + 0.225}] }

# Diode mirrored: source strip to the left, drain beside the pin switch.
place MDIODE sg13_lv_nmos $col_x 1.3 1 w $diode_w l $diode_l botc 0
lassign [pin MDIODE/S] sx sy
lassign [pin MDIODE/D] dx dy
lassign [pin MDIODE/G] gx gy
rect m1 [expr {$sx - 0.15}] 0.6 [expr {$sx + 0.15}] [expr {$sy - 0.5}]        ;# source to the tap
rect m2 [expr {$dx - 0.43}] [expr {$gy - 0.35}] [expr {$dx + 0.1}] [expr {$gy + 0.145}]  ;# drain to gate
# ndiode from the line's end in Metal3, over the line, onto the gate pad
via via2 $r2x $r2y m2 v m3 v
set nd_x [expr {$gx + 0.06}]
rect m3 [expr {$r2x - 0.15}] [expr {$r2y - 0.15}] [expr {$r2x + 0.15}] [expr {$gy + 0.15}]
rect m3 [expr {$r2x - 0.15}] [expr {$gy - 0.15}] [expr {$nd_x + 0.15}] [expr {$gy + 0.15}]
via via2 $nd_x $gy m2 v m3 v

# PIN SWITCH
place MPIN sg13_lv_nmos 5.65 1.45 1 w $pin_w l $pin_l {*}$small
lassign [pin MPIN/S] px py
lassign [pin MPIN/D] qx qy
lassign [pin MPIN/G] gx gy
rect m1 [expr {$dx + 0.07}] [expr {$py - 0.18}] [expr {$px + 0.13}] [expr {$py + 0.18}]  ;# source to the diode
stack $tx(ibias) $qy
reach ibias $qy
rect m1 [expr {$gx - 0.13}] [expr {$gy - 0.08}] [expr {$gx + 0.13}] [expr {$gy + 0.5}]
rect m1 [expr {$gx - 0.13}] [expr {$gy + 0.3}] [expr {$tx(en) + 0.1}] [expr {$gy + 0.5}]
stack $tx(en) [expr {$gy + 0.4}]
reach en [expr {$gy + 0.4}]

# PULL-DOWN AND INVERTER
# The inverter's gates share one poly line from the nMOS's contact up into the pMOS.
place MOFF sg13_lv_nmos 3.3 $row_y 0 w $off_w l $off_l {*}$small
place MENN sg13_lv_nmos 5.2 $row_y 1 w $inv_w l $inv_l {*}$small
lassign [pin MENN/G] ngx ngy
place MENP sg13_lv_pmos [expr {$ngx - 0.715}] $pmos_y 1 w $inv_w l $inv_l {*}$small
lassign [pin MENP/G] pgx pgy
if {abs($pgx - $ngx) > 1e-6} { error "inverter gates not in line" }
rect m1 [expr {$pgx - 0.13}] [expr {$pgy - 0.08}] [expr {$pgx + 0.13}] [expr {$pgy + 0.28}]  ;# unused pad, minimum area
rect poly [expr {$ngx - 0.065}] $ngy [expr {$ngx + 0.065}] [expr {$pgy - 0.6}]

# nbias on the pull-down's drain
lassign [pin MOFF/D] x y
rect m1 [expr {$x - 0.13}] [expr {$y - 0.35}] [expr {$x + 0.13}] [expr {$y + 0.08}]
set y [expr {$y - 0.1}]
via via1 $x $y m1 v m2 h
rect m2 $tx(nbias) [expr {$y - 0.1}] $x [expr {$y + 0.1}]
via via2 $tx(nbias) $y m2 h m3 v
reach nbias $y
# vss: pull-down and inverter sources meet on the vss track
lassign [pin MOFF/S] x y
lassign [pin MENN/S] x2 y2
rect m1 [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x2 + 0.13}] [expr {$y + 0.08}]
stack $tx(vss) $y
reach vss $y
# en on the inverter's gate contact
set en_y [expr {$ngy + 0.1}]
rect m1 [expr {$ngx - 0.15}] [expr {$ngy - 0.08}] [expr {$ngx + 0.15}] [expr {$en_y + 0.2}]
via via1 $ngx $en_y m1 h m2 h
rect m2 $ngx [expr {$en_y - 0.1}] [expr {$tx(en) + 0.15}] [expr {$en_y + 0.1}]
via via2 $tx(en) $en_y m2 h m3 v
reach en $en_y
# enb: both drains joined on a Metal1 jog clear of the gate pads, then to the pull-down's gate
lassign [pin MENN/D] x y
lassign [pin MENP/D] x2 y2
set jog [expr {$x + 0.3}]
rect m1 [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$jog + 0.11}] [expr {$y + 0.08}]
rect m1 [expr {$x2 - 0.13}] [expr {$y2 - 0.08}] [expr {$jog + 0.11}] [expr {$y2 + 0.08}]
rect m1 [expr {$jog - 0.11}] [expr {$y - 0.08}] [expr {$jog + 0.11}] [expr {$y2 + 0.08}]
set enb_y [expr {$en_y + 0.45}]
via via1 $jog $enb_y m1 v m2 h
lassign [pin MOFF/G] x y
rect m1 [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$enb_y + 0.15}]
via via1 $x $enb_y m1 h m2 h
rect m2 $x [expr {$enb_y - 0.1}] $jog [expr {$enb_y + 0.1}]
# vdd: n-well tap left of the pMOS, joined to its source
lassign [pin MENP/S] x y
set ntap_x 4.35
tap nsc nsd $ntap_x [expr {$y - 0.1}] [expr {$ntap_x + 0.3}] [expr {$y + 0.3}]
rect m1 $ntap_x [expr {$y - 0.1}] [expr {$x + 0.13}] [expr {$y + 0.1}]
rect m1 $ntap_x [expr {$y - 0.15}] [expr {$tx(vdd) + 0.15}] [expr {$y + 0.15}]
stack $tx(vdd) $y
reach vdd $y
rect nwell [expr {$ntap_x - 0.35}] $pmos_y [expr {$pgx + 0.715}] [expr {$pmos_y + 1.1}]

# CAP AND TAPS
place MCAP sg13_lv_nmos $col_x $cap_y 0 w $cap_w l $cap_l botc 0
set cap_right [expr {$col_x + $cap_w + 0.68}]
# Tap under the cap, its strips down to it; the column's left edge carries vss down to the bottom tap.
set t1_y [expr {$cap_y - 0.6}]
tap psc psd $col_x $t1_y $cap_right [expr {$t1_y + 0.3}]
foreach term {D S} {
    lassign [pin MCAP/$term] x y
    rect m1 [expr {$x - 0.15}] $t1_y [expr {$x + 0.15}] [expr {$y - 1.0}]
}
rect m1 $col_x [expr {$sy + 0.5}] [expr {$col_x + 0.2}] [expr {$t1_y + 0.1}]
tap psc psd [expr {$col_x - 0.2}] 0.6 [expr {$cap_right + 0.02}] 0.9
foreach x [list 3.4 $tx(vss) 6.9] {
    stack $x 0.75
    via via3 $x 0.75 m3 v m4 h
}
# nbias: the cap's gate and the line's top end on the nbias track
lassign [pin MCAP/G] gx gy
set cg_x [expr {$col_x + 0.9}]
via via2 $cg_x $gy m2 v m3 v
rect m3 [expr {$tx(nbias) - 0.15}] [expr {$gy - 0.15}] [expr {$cg_x + 0.15}] [expr {$gy + 0.15}]
via via2 $r1x $r1y m2 v m3 v
reach nbias $r1y

# WIRING
reach vss 0.75
via via3 $tx(vdd) [expr {$cell_h - 0.75}] m3 v m4 h
reach vdd [expr {$cell_h - 0.75}]
foreach name {nbias ibias en} { reach $name [expr {$cell_h - 0.15}] }
foreach name [array names ty] {
    set ys [lsort -real $ty($name)]
    rect m3 [expr {$tx($name) - 0.15}] [expr {[lindex $ys 0] - 0.15}] [expr {$tx($name) + 0.15}] [expr {[lindex $ys end] + 0.15}]
}
rect m4 0 0 $cell_w 1.0
rect m4 0 [expr {$cell_h - 1.0}] $cell_w $cell_h

# EXTBLOCK
# The kit's GDS output leaves EXTBlock (111/0) off the rppd, so the script adds it as a mask hint on the top
# cell: the line's poly, ends included, grown by 0.18 as the kit's own PCell draws it.
set eb [list [expr {$r1x - $line_w / 2 - 0.18}] [expr {$r2y - 0.15 - 0.18}] \
    [expr {$r1x + $line_w / 2 + 0.18}] [expr {$r1y + 0.15 + 0.18}]]
select top cell
units internal
set hint {}
foreach v $eb { lappend hint [expr {round($v * 200)}] }
property MASKHINTS_EXTBLOCK $hint
units microns

# PORTS
proc label_port {name layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make
}
foreach name {nbias ibias en} { label_port $name m3 $tx($name) [expr {$cell_h - 0.1}] }
label_port vdd m4 0.5 [expr {$cell_h - 0.5}]
label_port vss m4 0.5 0.5

# CHECK AND WRITE
select top cell
lassign [box values] x1 y1 x2 y2
if {abs($x2 - $x1 - $cell_w) > 1e-6 || abs($y2 - $y1 - $cell_h) > 1e-6} { error "cell is [expr {$x2 - $x1}] x [expr {$y2 - $y1}]" }
drc check
drc catchup
set errors [drc listall why]
puts "magic drc: [expr {[llength $errors] / 2}] rule(s) broken"
foreach {why boxes} $errors { puts "  $why: [llength $boxes] at $boxes" }
file mkdir $out
gds write $out/lfc_bias.gds
if {[llength $errors] > 0} { exit 1 }
quit -noprompt
