# DEVICE SIZES (um)
# dev NAME ROW COLUMN W L LEFT GATE RIGHT; LEFT and RIGHT are the nets of the two diffusion strips.
# Rows from the bottom: nA, pA, pB, nB. A column's devices share their gate.
proc dev {name row col w l left gate right} {
    lappend ::devs $name
    set ::dev($name) [dict create row $row col $col w $w l $l left $left gate $gate right $right]
    lappend ::coldevs($col) $name
}
dev xmin   nA ip   0.5  0.13 trigb trig  vss   ;# input inverter
dev xmip   pA ip   1    0.13 trigb trig  vdd   ;# input inverter
dev xms2n  nA s2   0.5  0.13 held  sense vss   ;# sharpen edge
dev xms2p  pA s2   1    0.13 held  sense vdd   ;# sharpen edge
dev xmfoot nA foot 1    0.13 vss   en    foot  ;# footer for sleep
dev xmcs   nA cs   2    2    foot  nbias tail  ;# 1 uA copy sets tp
dev xmsw   nA upsw 0.5  0.13 tail  trigb hold  ;# discharge switch
dev xmup   pA upsw 1    0.13 vdd   trigb hold  ;# fast charge, beats xmsnap
dev xmsnap nA snap 0.3  0.5  hold  sense foot  ;# weak, snaps hold low
dev xmhold pA hold 0.3  0.13 hold  en    vdd   ;# hold high in sleep
dev xms1n  nA s1   0.3  0.13 sense hold  vss   ;# small load on hold
dev xms1p  pA s1   0.3  0.13 sense hold  vdd   ;# small load on hold
dev xmrp   pB r    2    0.13 rst   heldb vdd   ;# rst driver, about 30 fF
dev xmrn   nB r    1    0.13 rst   heldb vss   ;# rst driver, about 30 fF
dev xms3p  pB s3   1    0.13 heldb held  vdd   ;# drives both outputs
dev xms3n  nB s3   0.5  0.13 heldb held  vss   ;# drives both outputs
dev xmenp  pB en   0.15 0.13 enb   en    vdd   ;# local en inverter
dev xmenn  nB en   0.15 0.13 enb   en    vss   ;# local en inverter
dev xmsl1  pB clr  0.3  0.13 vdd   enb   aset  ;# set path, off in sleep
dev xmclr  nB clr  0.3  0.13 vss   enb   arm   ;# clears arm in sleep
dev xmsl2  pB sl2  0.3  0.13 aset  held  arm   ;# set by hold low
dev xmsl3  pB sl3  0.3  0.13 arm   trigb aset  ;# set by trig high
dev xmarp  pB ar   0.15 0.13 armb  arm   vdd   ;# latch
dev xmarn  nB ar   0.15 0.13 armb  arm   vss   ;# latch
dev xmkp   pB k    0.15 0.5  arm   armb  vdd   ;# weak keeper, clear beats it
dev xmkn   nB k    0.15 1    arm   armb  vss   ;# weak keeper, set beats it
dev xmgp1  pB g1   0.3  0.13 pb    held  vdd   ;# pulse gate
dev xmgn1  nB g1   0.6  0.13 pb    held  gmid  ;# pulse gate, series pair
dev xmgp2  pB g2   0.3  0.13 pb    arm   vdd   ;# pulse gate
dev xmgn2  nB g2   0.6  0.13 gmid  arm   vss   ;# pulse gate, series pair
dev xmpp   pB p    1    0.13 pulse pb    vdd   ;# pulse driver, about 55 fF
dev xmpn   nB p    0.5  0.13 pulse pb    vss   ;# pulse driver, about 55 fF
set cap_side 3.05     ;# delay cap xccap, sets tp with xmcs

# ARRAY ORDER
# Gate x of each column. Lower rows: input inverter, second sense inverter, footer, current source,
# charge and discharge switches, snap with the sleep pull-up over it, first sense inverter, then the
# cap, so that hold's pins lie together beside the MIM. Upper rows: rst driver at the left, the en
# inverter, the arm latch, the pulse gate and the pulse driver at the right.
set colx {ip 2.6 s2 3.8 foot 5.0 cs 7.05 upsw 9.15 snap 10.45 hold 10.45 s1 11.75
          r 1.9 s3 3.145 en 4.3 clr 5.45 sl2 7.25 sl3 8.35 ar 9.65 k 11.3 g1 12.95 g2 14.05 p 15.25}
# Gate contact beside the gate (r, l) or straight above it (c); right unless listed.
set gc_side {cs c upsw l clr l}

# Rails (centre y) and the active edge of each row on its rail's side.
set rail {nA 0.8 pA 6.45 pB 6.45 nB 13.05}
set edge {nA 1.4 pA 5.6 pB 7.3 nB 12.45}
set toward {nA 1 pA -1 pB 1 nB -1}     ;# from the rail into the channel
set chan {nA A pA A pB B nB B}
set height 13.9       ;# top of the vdd bar

# Metal2 tracks per channel (y); nets on one y must not overlap.
# In the lower channel snap's contact must lie under the pull-up's; en keeps off arm in the upper one.
set track(A) {hold 3.15 trigb 3.15 trig 3.7 nbias 3.7 sense 4.25 held 4.25 en 4.8}
set track(B) {heldb 9.65 enb 9.65 trigb 9.65 armb 9.65 pb 9.65 arm 10.15 held 10.65 en 11.15 rst 11.15 pulse 11.15}

# Metal3 risers and the pin each stands on; ports go on to the top edge.
set risers {rst {strip xmrn left} trig {gc ip} held {strip xms2n left} trigb {gc upsw} nbias {gc cs}
            en {gc hold} pulse {strip xmpn left}}
set ports {rst trig nbias en pulse}
set out build/layout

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

# Metal1 up to Metal3, on a Metal2 pad big enough for the minimum area.
proc stack {x y} {
    rect m2 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    via via1 $x $y m1 v m2 h
    via via2 $x $y m2 h m3 v
}

# Generates a device, puts its centre at x y and checks the size drawn.
proc place {inst device x y args} {
    box position [um $x] [um $y]
    magic::gencell sg13g2::$device $inst {*}$args
    select cell $inst
    lassign [box values] x1 y1 x2 y2
    move to [um [expr {$x - ($x2 - $x1) / 2.0}]] [um [expr {$y - ($y2 - $y1) / 2.0}]]
    select clear
    set drawn [cellname list property [instance list celldef $inst] parameters]
    foreach {key value} $args {
        if {$key in {w l} && abs([dict get $drawn $key] - $value) > 1e-6} {
            error "$inst drawn with $key = [dict get $drawn $key], asked for $value"
        }
    }
}

# Diffusion tap: contact strip, diffusion around it, Metal1 along it.
proc tap {contact diff x1 y1 x2 y2} {
    rect $contact $x1 $y1 $x2 $y2
    rect $diff [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect m1 [expr {$x1 - 0.05}] $y1 [expr {$x2 + 0.05}] $y2
}

# Joins two strips of one row on Metal1 (a shared diffusion net).
proc bridge {a aside b bside} {
    lassign [strip $a $aside] ax ay1 ay2
    lassign [strip $b $bside] bx by1 by2
    set yc [expr {(max($ay1, $by1) + min($ay2, $by2)) / 2.0}]
    rect m1 [expr {$ax - 0.13}] [expr {$yc - 0.15}] [expr {$bx + 0.13}] [expr {$yc + 0.15}]
    return [list [expr {($ax + $bx) / 2.0}] $yc]
}

# Metal2 over a row from a strip to a bridge.
proc jumper {a aside to} {
    lassign [strip $a $aside] ax ay1 ay2
    lassign $to tx ty
    rect m1 [expr {$ax - 0.13}] [expr {min($ay1, $ty - 0.18)}] [expr {$ax + 0.13}] [expr {max($ay2, $ty + 0.18)}]
    via via1 $ax $ty m1 v m2 h
    via via1 $tx $ty m1 h m2 h
    rect m2 $ax [expr {$ty - 0.1}] $tx [expr {$ty + 0.1}]
}

# x of a strip and its Metal1 extent in y.
proc strip {inst side} {
    set x $::pos($inst,$side)
    set yc $::pos($inst,y)
    set h [expr {max([dict get $::dev($inst) w], 0.3) / 2.0 - 0.07}]
    return [list $x [expr {$yc - $h}] [expr {$yc + $h}]]
}

# A point on a channel track; risers and pins add theirs.
proc point {ch net x} {
    if {![dict exists $::track($ch) $net]} { error "$net has no track in channel $ch" }
    lappend ::pts($ch,$net) $x
    return [dict get $::track($ch) $net]
}

load lfc_oneshot
box values 0 0 0 0
units microns

# DEVICES
foreach name $devs {
    dict with dev($name) {
        set type [expr {[string index $row 0] eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
        set h [expr {max($w, 0.3)}]
        set yc [expr {[dict get $edge $row] + [dict get $toward $row] * $h / 2.0}]
        set xc [dict get $colx $col]
        set extra [expr {$type eq "sg13_lv_pmos" ? {guard 0} : {}}]
        place $name $type $xc $yc w $w l $l topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 {*}$extra
        lassign [pin $name/D] dx dy
        lassign [pin $name/S] sx sy
        if {abs(($dx + $sx) / 2.0 - $xc) > 0.003 || abs($dy - $yc) > 0.003} { error "$name off its place" }
        set pos($name,left) $dx
        set pos($name,right) $sx
        set pos($name,y) $yc
        set pos($name,h) $h
    }
}

# DIFFUSION WIRING
# Rail nets go to their rail, channel nets to their track; the rest are bridged below.
set bridged {{xmsnap left}}
foreach name $devs {
    dict with dev($name) {
        set dir [dict get $toward $row]
        set ry [dict get $rail $row]
        foreach side {left right} {
            set net [set $side]
            lassign [strip $name $side] x y1 y2
            if {$net in {vdd vss}} {
                set near [expr {$dir > 0 ? $y1 : $y2}]
                set to [expr {$ry - $dir * 0.15}]
                rect m1 [expr {$x - 0.13}] $near [expr {$x + 0.13}] $to
            } elseif {[dict exists $track([dict get $chan $row]) $net] && "$name $side" ni $bridged} {
                set far [expr {$dir > 0 ? $y2 : $y1}]
                set ty [dict get $track([dict get $chan $row]) $net]
                rect m1 [expr {$x - 0.13}] $far [expr {$x + 0.13}] [expr {$ty + $dir * 0.15}]
                lappend cpin([dict get $chan $row],$col,$net) $x
            }
        }
    }
}
# One via per column and net; strips of unequal devices meet on a Metal1 bar.
foreach key [array names cpin] {
    lassign [split $key ,] ch col net
    set xs [lsort -real -unique $cpin($key)]
    set ty [point $ch $net [lindex $xs 0]]
    rect m1 [expr {[lindex $xs 0] - 0.13}] [expr {$ty - 0.15}] [expr {[lindex $xs end] + 0.13}] [expr {$ty + 0.15}]
    via via1 [lindex $xs 0] $ty m1 v m2 h
}

set foot_at [bridge xmfoot right xmcs left]
bridge xmcs right xmsw left
bridge xmsw right xmsnap left
jumper xmsnap right $foot_at
set aset_at [bridge xmsl1 right xmsl2 left]
jumper xmsl3 right $aset_at
bridge xmgn1 right xmgn2 left

# GATES
# A column's gates join in poly across the channel; the contact stands on the gate net's track.
foreach col [dict keys $colx] {
    set x [dict get $colx $col]
    set members $coldevs($col)
    set net [dict get $dev([lindex $members 0]) gate]
    set ch [dict get $chan [dict get $dev([lindex $members 0]) row]]
    set ls {}
    set ends {}
    foreach m $members {
        set l [dict get $dev($m) l]
        lappend ls $l
        set dir [dict get $toward [dict get $dev($m) row]]
        lappend ends [expr {$pos($m,y) + $dir * ($pos($m,h) / 2.0 + 0.05)}]
    }
    set side [expr {[dict exists $gc_side $col] ? [dict get $gc_side $col] : "r"}]
    set off [expr {[tcl::mathfunc::max {*}$ls] / 2.0 + 0.335}]
    set gx [expr {$x + [dict get {r 1 l -1 c 0} $side] * $off}]
    set gy [point $ch $net $gx]
    set pw [expr {min([tcl::mathfunc::min {*}$ls], 0.5) / 2.0}]
    if {[llength $members] == 2} {
        rect poly [expr {$x - $pw}] [lindex $ends 0] [expr {$x + $pw}] [lindex $ends 1]
    } else {
        set reach [expr {$gy + ($gy > [lindex $ends 0] ? 0.15 : -0.15)}]
        rect poly [expr {$x - $pw}] [lindex $ends 0] [expr {$x + $pw}] $reach
    }
    if {$side ne "c"} { rect poly $x [expr {$gy - 0.15}] [expr {$gx + ($gx > $x ? 0.15 : -0.15)}] [expr {$gy + 0.15}] }
    rect poly [expr {$gx - 0.15}] [expr {$gy - 0.15}] [expr {$gx + 0.15}] [expr {$gy + 0.15}]
    rect m1 [expr {$gx - 0.15}] [expr {$gy - 0.15}] [expr {$gx + 0.15}] [expr {$gy + 0.15}]
    rect pc [expr {$gx - 0.08}] [expr {$gy - 0.08}] [expr {$gx + 0.08}] [expr {$gy + 0.08}]
    via via1 $gx $gy m1 h m2 h
    set gc($col) $gx
}

# RISERS
set top $height
foreach {net at} $risers {
    if {[lindex $at 0] eq "gc"} {
        set x $gc([lindex $at 1])
    } else {
        set x $pos([lindex $at 1],[lindex $at 2])
    }
    set rx($net) $x
    set ys {}
    foreach ch {A B} {
        if {[dict exists $track($ch) $net]} {
            set y [point $ch $net $x]
            via via2 $x $y m2 h m3 v
            lappend ys $y
        }
    }
    if {$net in $ports} { lappend ys $top }
    set ys [lsort -real $ys]
    rect m3 [expr {$x - 0.1}] [expr {[lindex $ys 0] - 0.15}] [expr {$x + 0.1}] [expr {[lindex $ys end] + ($net in $ports ? 0 : 0.15)}]
}
# trigb climbs from the charge switch's gate contact straight onto the set switch's.
if {abs($gc(upsw) - $gc(sl3)) > 1e-6} { error "trigb riser misses the set switch's gate" }

# CAP
# The MIM stands over the vss bar; its top plate reaches hold through an island left of the bottom plate.
# Via4 must keep 0.81 from the MIM, more than the plate's margin, so the plate gets a strip below it.
set island_x [expr {$gc(s1) + 0.25}]
set island_y [dict get $track(A) hold]
set cap_x [expr {$island_x + 0.68}]     ;# TopVia1 1.17 from the MIM contact
set cap_y 1.0
set plate [expr {$cap_side + 1.2}]
place C1 cap_cmim [expr {$cap_x + $plate / 2.0}] [expr {$cap_y + $plate / 2.0}] w $cap_side l $cap_side
set width [expr {$cap_x + $plate + 0.5}]
set tm_left [expr {$cap_x + 0.8}]
if {$island_y - 0.82 < $cap_y + 0.8 || $island_y + 0.82 > $cap_y + $plate - 0.8} { error "hold tab off the top plate's side" }
rect m5 [expr {$island_x - 0.31}] [expr {$island_y - 0.31}] [expr {$island_x + 0.31}] [expr {$island_y + 0.31}]
rect via5 [expr {$island_x - 0.31}] [expr {$island_y - 0.31}] [expr {$island_x + 0.31}] [expr {$island_y + 0.31}]
rect m6 [expr {$island_x - 0.63}] [expr {$island_y - 0.82}] [expr {$tm_left + 0.5}] [expr {$island_y + 0.82}]
rect m4 [expr {$island_x - 0.25}] [expr {$island_y - 0.15}] [expr {$island_x + 0.25}] [expr {$island_y + 0.15}]
rect m3 [expr {$island_x - 0.25}] [expr {$island_y - 0.15}] [expr {$island_x + 0.25}] [expr {$island_y + 0.15}]
via via4 $island_x $island_y m4 h m5 h
via via3 $island_x $island_y m3 h m4 h
via via2 $island_x $island_y m2 h m3 h
point A hold $island_x
rect m5 $cap_x [expr {$cap_y - 0.5}] [expr {$cap_x + $plate}] $cap_y
for {set x [expr {$cap_x + 0.5}]} {$x < $cap_x + $plate - 0.4} {set x [expr {$x + 1.0}]} {
    via via4 $x [expr {$cap_y - 0.32}] m4 h m5 h
}

# TRACKS
foreach key [lsort [array names pts]] {
    lassign [split $key ,] ch net
    set y [dict get $track($ch) $net]
    set xs [lsort -real $pts($key)]
    set x1 [expr {[lindex $xs 0] - 0.15}]
    set x2 [expr {[lindex $xs end] + 0.15}]
    if {$x2 - $x1 < 0.72} {
        set mid [expr {($x1 + $x2) / 2.0}]
        set x1 [expr {min($x1, $mid - 0.25)}]
        set x2 [expr {max($x2, $mid + 0.25)}]
        rect m2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    } else {
        rect m2 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
    }
    lappend occ($ch,$y) [list $x1 $x2 $net]
}
foreach key [array names occ] {
    set spans [lsort -real -index 0 $occ($key)]
    for {set i 1} {$i < [llength $spans]} {incr i} {
        lassign [lindex $spans [expr {$i - 1}]] a1 a2 an
        lassign [lindex $spans $i] b1 b2 bn
        if {$b1 - $a2 < 0.21} { error "tracks $an and $bn too close on $key" }
    }
}

# RAILS AND TAPS
set x_lo 0.7
set x_hi [expr {$width - 0.7}]
foreach {r y} [list nA [dict get $rail nA] pA [dict get $rail pA] nB [dict get $rail nB]] {
    # the n tap stays 0.24 inside the well
    if {$r eq "pA"} {
        tap nsc nsd [expr {$x_lo + 0.25}] [expr {$y - 0.15}] [expr {$x_hi - 0.25}] [expr {$y + 0.15}]
    } else {
        tap psc psd $x_lo [expr {$y - 0.15}] $x_hi [expr {$y + 0.15}]
    }
    rect m1 [expr {$x_lo - 0.1}] [expr {$y - 0.2}] [expr {$x_hi + 0.1}] [expr {$y + 0.2}]
}
# One well over both pMOS rows and the vdd tap.
set well_lo 1e9
set well_hi -1e9
foreach name $devs {
    set r [dict get $dev($name) row]
    if {[string index $r 0] ne "p"} continue
    set well_lo [expr {min($well_lo, $pos($name,y) - $pos($name,h) / 2.0 - 0.31)}]
    set well_hi [expr {max($well_hi, $pos($name,y) + $pos($name,h) / 2.0 + 0.31)}]
}
rect nwell 0.55 $well_lo [expr {$width - 0.55}] $well_hi

# POWER
# vss: the lower rail stacks onto the vss bar; the upper rail comes down on two straps.
set vss_a [dict get $rail nA]
set vss_b [dict get $rail nB]
set vdd_y [dict get $rail pA]
for {set x 0.75} {$x < $width - 2.0} {set x [expr {$x + 2.0}]} {
    stack $x $vss_a
    via via3 $x $vss_a m3 v m4 h
}
foreach x [list 0.75 [expr {$width - 1.25}]] {
    stack $x $vss_b
    stack $x $vss_a
    via via3 $x $vss_a m3 v m4 h
    rect m3 [expr {$x - 0.1}] [expr {$vss_a - 0.15}] [expr {$x + 0.1}] [expr {$vss_b + 0.15}]
}
set x [expr {$width - 0.75}]
stack $x $vdd_y
via via3 $x [expr {$top - 0.65}] m3 v m4 h
rect m3 [expr {$x - 0.1}] [expr {$vdd_y - 0.15}] [expr {$x + 0.1}] [expr {$top - 0.5}]
rect m4 0 0 $width 1.0
rect m4 0 [expr {$top - 1.0}] $width $top

# PORTS
proc label_port {name layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make
}
set last -1
foreach net $ports {
    if {$rx($net) < $last + 1.0} { error "port $net out of order or closer than 1 um" }
    set last $rx($net)
    label_port $net m3 $rx($net) [expr {$top - 0.3}]
}
label_port vdd m4 1.0 [expr {$top - 0.5}]
label_port vss m4 1.0 0.5
puts "lfc_oneshot: [format %.2f $width] x [format %.2f $top] um, ports at [lmap n $ports {format %s=%.3f $n $rx($n)}]"

# CHECK AND WRITE
select top cell
drc euclidean on
drc check
drc catchup
set errors [drc listall why]
puts "magic drc: [expr {[llength $errors] / 2}] rule(s) broken"
foreach {why boxes} $errors { puts "  $why: [llength $boxes] at $boxes" }
file mkdir $out
gds write $out/lfc_oneshot.gds
if {[llength $errors] > 0} { exit 1 }
quit -noprompt
