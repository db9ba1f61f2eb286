# DEVICE SIZES (um)
set pair_w 2          ;# xminp and xminn, 4 um each as two units a side
set pair_l 1
set tail_w 2          ;# xmtaila and xmtailb, one nbias unit each
set tail_l 2
set foot_w 2          ;# footer
set keep_w 0.15       ;# keep-alive sinks, about 0.05 uA
set keep_l 6
set off_w 0.3         ;# hysteresis source, about 0.19 uA
set off_l 3
set down_w 1          ;# gain stage sink
set down_l 1
set load_w 0.5        ;# load mirror
set load_l 0.5
set sw_w 0.15         ;# clear, steering and set switches, en inverter
set sch_w 0.3         ;# Schmitt trigger and pull-up
set outn_w 0.5        ;# output inverter
set outp_w 1
set lmin 0.13

# ARRAY ORDER
# Input pair row from the left: dummies (x) at the ends, xminp (a), xminn (b).
set prow {x a b b a x}

# FLOORPLAN (um)
set cell_w 14.0
set cell_h 15.0
set ring {0.6 0.6 13.4 13.4}   ;# substrate ring, outer edge
set pair_x 1.2                 ;# first unit's left edge
set pair_pitch 1.98
set pair_y 10.35
set stage_y 12.0               ;# stage link over the upper part of the pair's strips
set tail_y 10.75               ;# tail link over their bottom ends
set bridge_y 10.32             ;# mirror bridge under them
set inp_y 13.2                 ;# inp line over the ring
set inn_x 6.85                 ;# inn's cut between the inner units' gates
set en_x 7.85                  ;# port stubs; inp's stands on its first gate
set nbias_x 9.04
set out_x 12.85
set en_y 13.9                  ;# en and nbias lines over the ring
set nbias_y 14.32
set foot_y 3.3                 ;# foot line under the tails and sinks
set well1 {7.0 7.66 12.75 10.15}
set rail_y 8.75                ;# well tap under the loads
set vss_y 5.47                 ;# substrate tap strip over the Schmitt trigger
set sx0 9.3                    ;# Schmitt trigger's input stacks
set sy0 2.97
set out build/layout

# HELPERS
source layout/draw.tcl

# A 0.2 um cut, each metal stretched along its own wire (h or v). Metal1 is 0.22 um wide, to
# enclose via1 across the wire too.
proc via {cut x y lower ldir upper udir} {
    foreach {layer dir} [list $lower $ldir $upper $udir] {
        set n [expr {$layer eq "m1" ? 0.11 : 0.1}]
        if {$dir eq "h"} { rect $layer [expr {$x - 0.15}] [expr {$y - $n}] [expr {$x + 0.15}] [expr {$y + $n}] }
        if {$dir eq "v"} { rect $layer [expr {$x - $n}] [expr {$y - 0.15}] [expr {$x + $n}] [expr {$y + 0.15}] }
    }
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc hwire {layer x1 x2 y} {
    set n [expr {$layer eq "m1" ? 0.11 : 0.1}]
    rect $layer [expr {min($x1, $x2) - 0.1}] [expr {$y - $n}] [expr {max($x1, $x2) + 0.1}] [expr {$y + $n}]
}
proc vwire {layer x y1 y2} {
    set n [expr {$layer eq "m1" ? 0.11 : 0.1}]
    rect $layer [expr {$x - $n}] [expr {min($y1, $y2) - 0.1}] [expr {$x + $n}] [expr {max($y1, $y2) + 0.1}]
}

# Metal1 up to Metal3 on pads big enough for the minimum areas.
proc stack {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    via via1 $x $y m1 v m2 v
    via via2 $x $y m2 v m3 v
}

# Metal1 up to Metal3 on a narrow Metal2 pad.
proc drop {x y} {
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.36}] [expr {$x + 0.1}] [expr {$y + 0.36}]
    via via1 $x $y m1 h m2 v
    via via2 $x $y m2 v m3 v
}

# Metal1 round a device's contact, stretched from y1 to y2 for the minimum area.
proc strip {x y1 y2} { rect m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2 }

# Generates a device, turns it, puts its lower left corner at x y and checks the size drawn.
proc place {inst device x y turn args} {
    box position [um $x] [um $y]
    magic::gencell sg13g2::$device $inst {*}$args
    select cell $inst
    if {$turn != 0} { rotate $turn }
    select cell $inst
    move to [um $x] [um $y]
    set b [box values]
    select clear
    set drawn [cellname list property [instance list celldef $inst] parameters]
    foreach {key value} $args {
        if {$key in {w l nf} && abs([dict get $drawn $key] - $value) > 1e-6} {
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

load lfc_comparator
box values 0 0 0 0
units microns
lassign $ring rx1 ry1 rx2 ry2
set nmos sg13_lv_nmos
set pmos sg13_lv_pmos
set bare {viasrc 0 viadrn 0 viagate 0}

# INPUT PAIR
set i 0
foreach kind $prow {
    place MP$i $nmos [expr {$pair_x + $i * $pair_pitch}] $pair_y 0 w $pair_w l $pair_l topc 1 botc 0 {*}$bare
    incr i
}

# TAILS, KEEP-ALIVE SINKS AND FOOTER
# The tails stand under the left dummy, one above the other, gate strips at the outer ends so that
# their strips join. The sinks stand on end, drains up under the pair's stage and mirror strips.
place MTAILA $nmos 1.2 7.62 0 w $tail_w l $tail_l topc 1 botc 0 {*}$bare
place MTAILB $nmos 1.2 4.77 0 w $tail_w l $tail_l topc 0 botc 1 {*}$bare
place MKEEPO $nmos 4.45 3.43 90 w $keep_w l $keep_l topc 1 botc 0 {*}$bare
place MKEEPD $nmos 5.9 3.43 90 w $keep_w l $keep_l topc 1 botc 0 {*}$bare
place MFOOT $nmos 1.2 1.6 90 w $foot_w l $lmin topc 1 botc 0 {*}$bare

# LOADS, PULL-UP AND SWITCHES
# One well under the pair's right half: the loads' right strips stand under the pair's mirror and
# stage strips, the set switch beside them, a tap strip, then the pull-up (gate under the stage
# strip) and the en inverter's pMOS. The nMOS switches and the hysteresis source stand under the
# well, the gain stage's sink under them beside the Schmitt trigger.
set mx [lindex [pin MP3/S] 0]
set sx [lindex [pin MP4/S] 0]
place MLOADD $pmos [expr {$mx - 1.34}] 8.92 0 w $load_w l $load_l topc 1 botc 0 {*}$bare
place MLOADO $pmos [expr {$sx - 1.34}] 8.92 0 w $load_w l $load_l topc 1 botc 0 {*}$bare
place MSET $pmos 10.74 9.12 0 w $sw_w l $lmin topc 1 botc 0 {*}$bare
place MUP $pmos [expr {$sx - 0.715}] 7.6 0 w $sch_w l $lmin topc 0 botc 1 {*}$bare
place MENP $pmos 7.055 7.6 0 w $sw_w l $lmin topc 0 botc 1 {*}$bare
place MENN $nmos 7.365 6.745 0 w $sw_w l $lmin topc 1 botc 0 {*}$bare
place MCLR $nmos 8.825 6.745 0 w $sw_w l $lmin topc 1 botc 0 {*}$bare
place MSTEERO $nmos 11.065 6.745 0 w $sw_w l $lmin topc 1 botc 0 {*}$bare
place MOFFSET $nmos 8.255 5.7 0 w $off_w l $off_l topc 0 botc 1 {*}$bare
place MDOWN $nmos 7.6 1.05 0 w $down_w l $down_l topc 0 botc 1 {*}$bare

# SCHMITT TRIGGER AND OUTPUT INVERTER
# Each input pair is one two-gate device whose middle strip is spx or snx; each feedback device
# stands on end over that strip. The output inverter stands beside them, outb between.
place MSP12 $pmos $sx0 $sy0 0 w $sch_w l $lmin nf 2 topc 0 botc 1 {*}$bare
place MSP3 $pmos [expr {$sx0 + 0.51}] [expr {$sy0 + 0.61}] 90 w $sch_w l $lmin topc 1 botc 0 {*}$bare
place MSN12 $nmos [expr {$sx0 + 0.31}] [expr {$sy0 - 0.89}] 0 w $sch_w l $lmin nf 2 topc 1 botc 0 {*}$bare
place MSN3 $nmos [expr {$sx0 + 0.64}] [expr {$sy0 - 1.78}] 90 w $sch_w l $lmin topc 1 botc 0 {*}$bare
place MOUTP $pmos [expr {$sx0 + 1.685}] $sy0 0 w $outp_w l $lmin topc 0 botc 1 {*}$bare
place MOUTN $nmos [expr {$sx0 + 1.995}] [expr {$sy0 - 1.09}] 0 w $outn_w l $lmin topc 1 botc 0 {*}$bare

# WELLS AND TAPS
rect nwell {*}$well1
rect nwell 8.5 [expr {$sy0 + 0.06}] 12.45 [expr {$sy0 + 2.09}]
tap nsc nsd 7.45 [expr {$rail_y - 0.08}] 12.44 [expr {$rail_y + 0.08}]
tap nsc nsd 8.85 3.34 9.1 4.7
tap psc psd 7.2 [expr {$vss_y - 0.09}] $rx2 [expr {$vss_y + 0.09}]
tap psc psd $rx1 $ry1 $rx2 [expr {$ry1 + 0.3}]
tap psc psd $rx1 [expr {$ry2 - 0.3}] $rx2 $ry2
tap psc psd $rx1 $ry1 [expr {$rx1 + 0.3}] $ry2
tap psc psd [expr {$rx2 - 0.3}] $ry1 $rx2 $ry2

# INPUT PAIR WIRING
# Each unit's left strip is tail; its right strip is stage (a) or mirror (b). inp's gates rise to
# the line over the ring, inn's meet on Metal1 at the cut between the inner units.
proc rise {net x y} {
    if {$net eq "inp"} {
        via via1 $x $y m1 h m2 h
        vwire m2 $x $y $::inp_y
        lappend ::inp_xs $x
    } else {
        hwire m1 $x $::inn_x $y
    }
}
lassign [pin MP1/G] inp_x gy
set inp_xs [list $inp_x]
set tail_xs {}
set stage_xs {}
set mirror_xs {}
set i 0
foreach kind $prow {
    lassign [pin MP$i/D] lx ly
    lassign [pin MP$i/S] rx ry
    lassign [pin MP$i/G] gx gy
    if {$kind eq "x"} {
        # dummy: gate, source and drain on the ring
        set out_side [expr {$i == 0 ? $lx : $rx}]
        set in_side [expr {$i == 0 ? $rx : $lx}]
        set ring_x [expr {$i == 0 ? $rx1 + 0.15 : $rx2 - 0.15}]
        hwire m1 $out_side $ring_x $ly
        rect m1 [expr {min($in_side, $gx) - 0.13}] [expr {$gy - 0.08}] [expr {max($in_side, $gx) + 0.13}] [expr {$ry2 - 0.15}]
        rect m1 [expr {$in_side - 0.13}] [expr {$ly}] [expr {$in_side + 0.13}] [expr {$gy}]
    } else {
        via via1 $lx $tail_y m1 v m2 h
        lappend tail_xs $lx
        if {$kind eq "a"} {
            stack $rx $stage_y
            lappend stage_xs $rx
        } else {
            rect m1 [expr {$rx - 0.13}] [expr {$bridge_y - 0.08}] [expr {$rx + 0.13}] $ry
            lappend mirror_xs $rx
        }
        rise [expr {$kind eq "a" ? "inp" : "inn"}] $gx $gy
    }
    incr i
}
hwire m2 [lindex [lsort -real $inp_xs] 0] [lindex [lsort -real $inp_xs] end] $inp_y
via via2 $inp_x $inp_y m2 h m3 v
via via1 $inn_x $gy m1 h m2 h
rect m2 [expr {$inn_x - 0.36}] [expr {$gy - 0.1}] [expr {$inn_x + 0.36}] [expr {$gy + 0.1}]
via via2 $inn_x $gy m2 h m3 v
hwire m3 [lindex $stage_xs 0] [lindex $stage_xs end] $stage_y
rect m1 [expr {[lindex $mirror_xs 0] - 0.13}] [expr {$bridge_y - 0.08}] [expr {[lindex $mirror_xs end] + 0.13}] [expr {$bridge_y + 0.08}]

# TAIL
# The tail line runs on to the tails' right strips.
lassign [pin MTAILA/S] tx ty
hwire m2 [lindex $tail_xs 0] [lindex $tail_xs end] $tail_y
hwire m2 [lindex $tail_xs 0] $tx $tail_y
vwire m2 $tx 9.55 $tail_y
via via1 $tx 9.55 m1 v m2 v
foreach t {D S} {
    set x [lindex [pin MTAILA/$t] 0]
    strip $x 7.0 7.95
}

# MIRROR
# Down from the inner right strips to xmkeepd's drain and onto the diode-connected load; one Metal1
# strip joins the loads' gates.
lassign [pin MKEEPD/D] kx ky
rect m1 [expr {$kx - 0.13}] [expr {$ky - 0.08}] [expr {$kx + 0.08}] [expr {$bridge_y + 0.08}]
rect m1 [expr {$kx - 0.13}] 10.02 [expr {[lindex $mirror_xs 0] + 0.13}] [expr {$bridge_y + 0.08}]
lassign [pin MLOADD/S] lx ly
strip $lx 9.4 [expr {$bridge_y + 0.08}]
lassign [pin MLOADD/G] ax ay
lassign [pin MLOADO/G] bx by
rect m1 [expr {$ax - 0.23}] [expr {$ay - 0.08}] [expr {$bx + 0.23}] [expr {$by + 0.08}]

# STAGE
# The link between the outer right strips is on Metal3, clear of the tail line. From the left strip
# down to xmkeepo's drain; from the right strip down to the mirror output, set switch, pull-up gate
# and steering switch.
lassign [pin MKEEPO/D] kx ky
strip [lindex $stage_xs 0] [expr {$ky - 0.08}] 10.7
lassign [pin MLOADO/S] ox oy
via via1 $ox $tail_y m1 v m2 v
via via1 $ox $oy m1 v m2 v
lassign [pin MSET/D] dx dy
rect m1 $ox [expr {$dy - 0.08}] $dx [expr {$dy + 0.08}]
lassign [pin MUP/G] gx gy
via via1 $gx $gy m1 h m2 v
rect m1 [expr {$gx - 0.15}] 7.45 [expr {$gx + 0.15}] [expr {$gy + 0.11}]
lassign [pin MSTEERO/D] dx dy
vwire m2 $ox $tail_y $dy
hwire m2 $ox $dx $dy
via via1 $dx $dy m1 h m2 h
strip $dx 6.7 [expr {$dy + 0.11}]

# DRIVE
# Down from the pull-up past the clear switch to the Schmitt trigger's gates, and the sink's drain.
# The drop is on Metal3, clear of the other Metal2 drops.
lassign [pin MUP/D] ux uy
lassign [pin MCLR/S] cx cy
rect m1 [expr {$cx - 0.13}] [expr {$uy - 0.08}] $ux [expr {$uy + 0.08}]
set ux $cx
strip $ux [expr {$uy - 0.08}] 8.45
drop $ux $uy
strip $cx 6.7 [expr {$cy + 0.08}]
drop $ux $cy
set dr_y 2.95
drop $ux $dr_y
rect m3 [expr {$ux - 0.15}] [expr {$dr_y - 0.15}] [expr {$ux + 0.15}] [expr {$uy + 0.15}]
lassign [pin MDOWN/S] dx dy
strip $dx $dy [expr {$dr_y + 0.11}]
lassign [pin MSP12/G0] ax ay
lassign [pin MSN12/G1] bx by
rect m1 [expr {$dx - 0.13}] [expr {$dr_y - 0.11}] 9.9 [expr {$dr_y + 0.11}]
rect m1 9.6 [expr {$dr_y - 0.11}] 9.9 [expr {$ay + 0.08}]
rect m1 [expr {$ax - 0.13}] [expr {$by - 0.08}] [expr {$bx + 0.13}] [expr {$ay + 0.08}]
rect poly [expr {$ax - 0.15}] $by [expr {$bx + 0.15}] $ay

# SCHMITT NODES
lassign [pin MSP12/S1] px py
lassign [pin MSP3/S] qx qy
strip $px $py $qy
lassign [pin MSN12/S1] px py
lassign [pin MSN3/D] qx qy
strip $px $qy $py
# outb: the stacks' outer strips, the feedback gates and the output inverter's gates
set ob_x 11.01
set pd2 [expr {[lindex [pin MSP12/D0] 0] + 1.02}]
rect m1 [expr {$ob_x - 0.08}] [expr {[lindex [pin MSN3/G] 1] - 0.08}] [expr {$ob_x + 0.08}] [expr {[lindex [pin MSP3/G] 1] + 0.08}]
foreach y [list [lindex [pin MSP12/D0] 1] [lindex [pin MSN12/D0] 1]] {
    rect m1 [expr {$pd2 - 0.13}] [expr {$y - 0.08}] [expr {$ob_x + 0.08}] [expr {$y + 0.08}]
}
foreach g {MSP3/G MSN3/G} {
    lassign [pin $g] x y
    rect m1 [expr {$x + 0.08}] [expr {$y - 0.08}] $ob_x [expr {$y + 0.08}]
}
lassign [pin MOUTP/G] ax ay
lassign [pin MOUTN/G] bx by
rect m1 [expr {$ax - 0.13}] [expr {$by - 0.08}] [expr {$ax + 0.13}] [expr {$ay + 0.08}]
rect poly [expr {$ax - 0.15}] $by [expr {$ax + 0.15}] $ay
rect m1 $ob_x [expr {($ay + $by) / 2 - 0.09}] $ax [expr {($ay + $by) / 2 + 0.09}]

# OUT
# The inverter's drains join on Metal3, which runs to the port stub; the steering switch's gate
# takes out from the stub.
foreach t {MOUTP/D MOUTN/D} {
    lassign [pin $t] x y
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.375}] [expr {$x + 0.1}] [expr {$y + 0.375}]
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    via via1 $x $y m1 v m2 v
    via via2 $x $y m2 v m3 v
}
set out_y [lindex [pin MOUTP/D] 1]
rect m3 [expr {[lindex [pin MOUTN/D] 0] - 0.15}] [lindex [pin MOUTN/D] 1] [expr {[lindex [pin MOUTN/D] 0] + 0.15}] $out_y
hwire m3 [lindex [pin MOUTP/D] 0] $out_x $out_y
lassign [pin MSTEERO/G] gx gy
rect m1 [expr {$gx - 0.13}] [expr {$gy - 0.08}] [expr {$gx + 0.13}] 7.78
rect m1 [expr {$gx - 0.13}] 7.56 12.05 7.78
via via1 11.9 7.67 m1 h m2 h
rect m2 11.7 7.47 12.1 7.87
via via2 11.9 7.67 m2 h m3 h
hwire m3 11.9 $out_x 7.67

# STEER
lassign [pin MOFFSET/S] ax ay
lassign [pin MSTEERO/S] bx by
rect m1 [expr {$ax - 0.13}] [expr {$ay - 0.08}] [expr {$ax + 0.13}] [expr {$by + 0.08}]

# EN AND CLEAR
# en runs along the top and drops onto the set switch's gate and, down the far left, the footer's
# gate; from there it runs along the bottom and up beside the well to the inverter's joined gates, so
# that only the stage link crosses the pair's inner units on Metal3. enb crosses over to the clear
# switch's gate.
lassign [pin MENP/G] gx gy
lassign [pin MENN/G] hx hy
rect m1 [expr {$gx - 0.13}] [expr {$hy - 0.08}] [expr {$gx + 0.13}] [expr {$gy + 0.08}]
rect poly [expr {$gx - 0.15}] $hy [expr {$gx + 0.15}] $gy
set enr 7.0
rect m3 [expr {$enr - 0.15}] 1.15 [expr {$enr + 0.15}] 7.75
via via2 $enr 7.6 m2 h m3 v
hwire m2 $enr $en_x 7.6
rect m2 7.55 7.42 7.95 7.78
via via1 $en_x 7.6 m1 v m2 v
via via2 $enr 1.3 m2 h m3 v
foreach t {MENP/S MENN/S} {
    lassign [pin $t] x y
    rect m1 $x [expr {$y - 0.08}] 8.33 [expr {$y + 0.08}]
    via via1 8.33 $y m1 h m2 h
}
vwire m2 8.33 [lindex [pin MENP/S] 1] [lindex [pin MENN/S] 1]
lassign [pin MCLR/G] gx gy
rect m1 8.85 [expr {$gy - 0.08}] [expr {$gx + 0.13}] 7.6
via via1 9.0 7.45 m1 h m2 h
hwire m2 8.33 9.0 7.45
via via2 $en_x $en_y m2 h m3 v
lassign [pin MSET/G] gx gy
via via2 $gx $en_y m2 h m3 v
rect m3 [expr {$gx - 0.15}] 9.85 [expr {$gx + 0.15}] [expr {$en_y + 0.15}]
stack $gx 10.1
rect m1 [expr {$gx - 0.13}] [expr {$gy - 0.08}] [expr {$gx + 0.13}] 10.25
set enl 1.9
hwire m2 $enl [lindex [pin MSET/G] 0] $en_y
via via2 $enl $en_y m2 h m3 v
rect m3 [expr {$enl - 0.15}] 1.15 [expr {$enl + 0.15}] [expr {$en_y + 0.15}]
lassign [pin MFOOT/G] gx gy
set gx [expr {$gx + 0.06}]
via via2 $enl 1.3 m2 h m3 v
hwire m2 $enl $enr 1.3
vwire m2 $gx $gy 1.3
via via1 $gx $gy m1 v m2 v
rect m1 [expr {$gx - 0.08}] [expr {$gy - 0.2}] [expr {$gx + 0.2}] [expr {$gy + 0.2}]

# NBIAS
# Along the top, down the left dummy's gate to both tails' gates; across to the sinks' and the
# hysteresis source's gates, and along the bottom to the gain stage's sink.
set nbl 2.54
rect m3 [expr {$nbl - 0.15}] 2.45 [expr {$nbl + 0.15}] [expr {$nbias_y + 0.15}]
foreach g {MTAILA/G MTAILB/G} {
    lassign [pin $g] gx gy
    via via1 $gx $gy m1 h m2 h
    rect m2 [expr {$gx - 0.2}] [expr {$gy - 0.2}] [expr {$gx + 0.2}] [expr {$gy + 0.2}]
    via via2 $gx $gy m2 h m3 v
}
set nb_y [lindex [pin MOFFSET/G] 1]
via via2 $nbl $nb_y m2 h m3 v
hwire m2 $nbl 8.35 $nb_y
foreach g {MKEEPO/G MKEEPD/G} { via via1 [lindex [pin $g] 0] $nb_y m1 v m2 h }
rect m1 8.27 [expr {$nb_y - 0.08}] 8.8 [expr {$nb_y + 0.08}]
via via1 8.35 $nb_y m1 h m2 h
lassign [pin MDOWN/G] gx gy
via via2 $nbl 2.6 m2 h m3 v
hwire m2 $nbl $gx 2.6
vwire m2 $gx 2.6 $gy
via via1 $gx $gy m1 h m2 v
hwire m2 $nbl $nbias_x $nbias_y
via via2 $nbl $nbias_y m2 h m3 v
via via2 $nbias_x $nbias_y m2 h m3 v

# FOOT
# Tails' left strips, footer, sinks' sources and the hysteresis source.
lassign [pin MTAILB/D] dx dy
lassign [pin MFOOT/D] fx fy
lassign [pin MOFFSET/D] ox oy
via via1 $dx 6.4 m1 v m2 v
vwire m2 $dx 6.4 $foot_y
hwire m2 $dx $ox 6.4
strip $ox [expr {$oy - 0.08}] 6.55
via via1 $ox 6.4 m1 v m2 v
via via1 1.6 $fy m1 h m2 h
vwire m2 1.6 $fy $foot_y
hwire m2 $dx [lindex [pin MKEEPD/S] 0] $foot_y
foreach s {MKEEPO/S MKEEPD/S} {
    lassign [pin $s] sx sy
    rect m1 [expr {$sx - 0.13}] 3.15 [expr {$sx + 0.13}] [expr {$sy + 0.05}]
    via via1 $sx $foot_y m1 v m2 h
}

# SUPPLIES
# vdd: the upper well's tap strip takes the loads', set switch's and pull-up's sources and goes to
# the top bar on the far left. The lower well's tap takes the input stack's and runs over the well
# to a Metal2 riser on the right, which takes the output pMOS's and, along the bottom, the feedback
# nMOS's, and rises to the upper tap strip.
foreach t {MUP/S MENP/D} {
    lassign [pin $t] x y
    strip $x $y $rail_y
}
foreach t {MLOADD/D MLOADO/D MSET/S} {
    lassign [pin $t] x y
    strip $x $rail_y $y
}
lassign [pin MSP12/D0] x y
rect m1 9.1 [expr {$y - 0.08}] $x [expr {$y + 0.08}]
via via1 8.975 4.6 m1 v m2 v
vwire m2 8.975 4.6 5.0
hwire m2 8.975 12.45 5.0
lassign [pin MSN3/S] ax ay
lassign [pin MOUTP/S] bx by
rect m1 [expr {$ax - 0.11}] 1.11 [expr {$ax + 0.11}] 1.53
via via1 $ax 1.26 m1 v m2 v
hwire m2 $ax 12.45 1.26
vwire m2 12.45 1.26 $rail_y
via via1 $bx $by m1 v m2 v
hwire m2 $bx 12.45 $by
via via1 12.35 $rail_y m1 h m2 h
hwire m2 12.35 12.45 $rail_y
set lx [lindex [pin MLOADD/D] 0]
via via1 $lx $rail_y m1 h m2 h
hwire m2 1.0 $lx $rail_y
via via2 1.0 $rail_y m2 h m3 v
rect m3 0.85 [expr {$rail_y - 0.15}] 1.15 14.5
via via3 1.0 14.35 m3 v m4 h
# vss: the stack's, inverter's and sink's nMOS to the ring; the feedback pMOS and the switches to
# the strip
lassign [pin MSN12/D0] x y
strip $x [expr {$ry1 + 0.15}] $y
lassign [pin MOUTN/S] x y
rect m1 $x [expr {$y - 0.08}] [expr {$rx2 - 0.15}] [expr {$y + 0.08}]
lassign [pin MSP3/D] x y
strip $x $y $vss_y
lassign [pin MENN/D] x y
strip $x $vss_y $y
lassign [pin MCLR/D] x y
strip $x 6.7 [expr {$y + 0.08}]
via via1 $x 6.82 m1 h m2 h
vwire m2 $x 6.82 $vss_y
via via1 $x $vss_y m1 h m2 h
lassign [pin MDOWN/D] x y
rect m1 7.3 [expr {$y - 0.08}] $x [expr {$y + 0.08}]
rect m1 7.3 [expr {$ry1 + 0.15}] [expr {$x - 0.13}] [expr {$y + 0.08}]
lassign [pin MFOOT/S] sx sy
hwire m1 [expr {$rx1 + 0.15}] 2.0 $sy
rect m4 0 0 $cell_w 1.0
rect m4 0 [expr {$cell_h - 1.0}] $cell_w $cell_h
foreach x {1.1 4.5 5.6 9.76 13.0} {
    stack $x [expr {$ry1 + 0.15}]
    via via3 $x [expr {$ry1 + 0.15}] m3 v m4 h
}

# PORTS
proc label_port {name layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make
}
set last -1
foreach {name x y} [list inp $inp_x $inp_y inn $inn_x [lindex [pin MP1/G] 1] en $en_x $en_y nbias $nbias_x $nbias_y out $out_x $out_y] {
    if {$x < $last + 1.0 - 1e-6} { error "port $name out of order or closer than 1 um" }
    set last $x
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] $cell_h
    label_port $name m3 $x [expr {$cell_h - 0.2}]
}
label_port vdd m4 1.0 [expr {$cell_h - 0.5}]
label_port vss m4 1.0 0.5

# CHECK AND WRITE
select top cell
drc check
drc catchup
set errors [drc listall why]
puts "magic drc: [expr {[llength $errors] / 2}] rule(s) broken"
foreach {why boxes} $errors { puts "  $why: [llength $boxes] at $boxes" }
file mkdir $out
gds write $out/lfc_comparator.gds
if {[llength $errors] > 0} { exit 1 }
quit -noprompt
