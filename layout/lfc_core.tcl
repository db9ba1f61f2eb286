# DEVICE SIZES (um)
set mirror_w 3        ;# photodiode mirror units
set mirror_l 10
set rev_w 5           ;# reversing units
set rev_l 20
set rep_w 5.06        ;# replica units
set sh_w 10           ;# replica's shield
set sh_l 0.5
set casc_w 40         ;# cascodes, reversing and replica
set casc_l 4
set ret_w 1.5         ;# return mirror
set ret_l 60
set rst_w 8           ;# reset switch
set rst_l 0.13
set cap_side 17.65    ;# Cint units, 2 x 2
set sw_w 1.5          ;# ambient switch and the en inverter's pMOS
set sw_l 1
set swr_w 0.5         ;# signal and return switches
set swr_l 0.5
set inv_w 0.5         ;# en inverter's nMOS
set inv_l 20

# ARRAY ORDER
# pMOS row from the bottom: signal (s) and ambient (a) mirrors, diode (d) and copy (o) units, and at the
# ends the wake-up compensation units (c), which also serve as the row's dummies.
set prow {cs sd ad so ao ao so ad sd ca}
# nMOS rows from the bottom: cascoded units of the diode (d) and output (o) sides, replica (r), dummies (x).
set nrow {x r d o o d r x}
# A substrate tie runs between the two output rows, which the ring alone leaves over 20 um away (LU.b).
set tie_row 3

# SPACING
set row_gap 0.8       ;# between stacked devices
set ring_gap 1.2      ;# devices to the substrate ring
set tie_gap 0.5       ;# devices to the mid-array tie
set cap_pitch [expr {$cap_side + 1.3}]  ;# TopMetal1 plates 1.7 apart, Metal5 plates joined
set out build/layout

# Metal3 tracks, from the left edge of the cascode and pMOS column and from the units' left end.
set col_x {en 0.8 ramp 2.0 namb 3.5 nsc 5.0 ramp_s 5.0 vss_col 6.5 pd_sig 6.5 pd_amb 8.0 nac 9.4 namb_s 9.4 enb -0.3}
set unit_x {namb_unit 3.0 vss_unit 6.0}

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
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    via via1 $x $y m1 v m2 v
    via via2 $x $y m2 v m3 v
}

proc bounds {inst} {
    select cell $inst
    set b [box values]
    select clear
    return $b
}

# Narrow devices have source and drain strips under the minimum metal area, so each strip gets an outward pad.
proc pad {inst} {
    foreach {term side} {D -1 S 1} {
        lassign [pin $inst/$term] x y
        set far [expr {$x + $side * 0.7}]
        rect m1 $far [expr {$y - 0.1}] [expr {$x - $side * 0.15}] [expr {$y + 0.1}]
        rect m2 $far [expr {$y - 0.1}] [expr {$x - $side * 0.1}] [expr {$y + 0.1}]
    }
}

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
        if {$key in {w l} && abs([dict get $drawn $key] - $value) > 1e-6} {
            error "$inst drawn with $key = [dict get $drawn $key], asked for $value"
        }
    }
    return $b
}

# Tracks (vertical Metal3) and bars (horizontal Metal4) are painted last, over every point they reach.
proc track {name x} { set ::tx($name) $x ; set ::ty($name) {} }
proc reach {name y} { lappend ::ty($name) $y }
proc bar {name y} { set ::by($name) $y ; set ::bx($name) {} }
proc meet {name x} { lappend ::bx($name) $x }
proc cross {trk br} {
    reach $trk $::by($br) ; meet $br $::tx($trk)
    via via3 $::tx($trk) $::by($br) m3 v m4 h
}
# A device's Metal2 (running along dir) up to a track.
proc rise {trk y dir} {
    reach $trk $y
    via via2 $::tx($trk) $y m2 $dir m3 v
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

load lfc_core
box values 0 0 0 0
units microns
set x0 0

# REVERSING MIRROR AND REPLICA
# Each row is a cascode turned on its side, gate strip to the left, then its long unit with the channel along x.
set ring_bottom 0
set y [expr {$ring_bottom + 0.37 + $ring_gap}]
set i 0
foreach kind $nrow {
    set cb [place NC$i sg13_lv_nmos $x0 $y 270 w $casc_w l $casc_l botc 0]
    if {$i == 0} { set xu [expr {[lindex $cb 2] + 3.0}] }
    set ub [place NU$i sg13_lv_nmos $xu $y 0 w [expr {$kind eq "r" ? $rep_w : $rev_w}] l $rev_l botc 0]
    pad NU$i
    set y [expr {max([lindex $cb 3], [lindex $ub 3]) + $row_gap}]
    if {$i == $tie_row} {
        set tie_y [expr {$y - $row_gap + $tie_gap}]
        set y [expr {$tie_y + 0.3 + $tie_gap}]
    }
    set unit_right [lindex $ub 2]
    incr i
}
# The en inverter's nMOS lies above the array, inside the ring.
set ib [place NINV sg13_lv_nmos $x0 $y 0 w $inv_w l $inv_l botc 0]
pad NINV
# The replica's shield lies beside it, turned as the cascodes are, gate to the left.
set hb [place MSH sg13_lv_nmos [expr {[lindex $ib 2] + 2.5}] $y 270 w $sh_w l $sh_l botc 0]
set y [expr {max([lindex $ib 3], [lindex $hb 3]) + $row_gap}]
set ring_top [expr {$y - $row_gap + $ring_gap}]
set ring_left [expr {$x0 - $ring_gap - 0.3}]
set ring_right [expr {$unit_right + $ring_gap + 0.3}]

foreach {name dx} $col_x { track $name [expr {$x0 + $dx}] }
foreach {name dx} $unit_x { track $name [expr {$xu + $dx}] }
track vss_source [lindex [pin NU0/S] 0]
track nry [expr {[lindex $hb 0] + 3.0}]

set i 0
foreach kind $nrow {
    lassign [pin NC$i/G] gx gy
    set cs [pin NC$i/S] ; set cd [pin NC$i/D]
    if {[lindex $cs 1] < [lindex $cd 1]} { lassign $cs bot_x bot_y ; lassign $cd top_x top_y } else { lassign $cd bot_x bot_y ; lassign $cs top_x top_y }
    lassign [pin NU$i/D] lx ly
    lassign [pin NU$i/S] rx ry
    lassign [pin NU$i/G] ux uy

    # cascode to unit
    set vx [expr {$bot_x + $casc_w / 2.0 - 0.25}]
    if {$vx < $::tx(vss_col) + 0.6} { error "cascode too narrow for its tracks" }
    via via2 $vx $bot_y m2 h m3 h
    rect m3 [expr {$vx - 0.1}] [expr {$bot_y - 0.1}] [expr {$lx + 0.1}] [expr {$bot_y + 0.1}]
    rect m3 [expr {$lx - 0.1}] $bot_y [expr {$lx + 0.1}] $ly
    via via2 $lx $ly m2 v m3 v
    # The two rows of each side share their inner node on a Metal4 line.
    if {$kind ne "x"} {
        set inner_x [expr {$vx + [dict get {r 0.8 d 1.5 o 2.2} $kind]}]
        via via3 $inner_x $bot_y m3 h m4 v
        lappend inner($inner_x) $bot_y
    }

    set gate [dict get {d namb o namb r vss_col x vss_col} $kind]
    rect m2 [expr {$gx - 0.1}] [expr {$gy - 0.1}] [expr {$::tx($gate) + 0.15}] [expr {$gy + 0.1}]
    rise $gate $gy h
    switch $kind {
        d { rise namb $top_y h }
        o { rise ramp $top_y h }
        r { rise nry $top_y h }
        x { rect m2 [expr {$gx - 0.145}] [expr {$bot_y - 0.1}] [expr {$gx + 0.7}] [expr {$top_y + 0.1}] }
    }
    rise [expr {$kind in {d o} ? "namb_unit" : "vss_unit"}] $uy h
    rise vss_source $ry v
    incr i
}

# en inverter's nMOS: drain to enb on the left, source to the vss column, gate to en.
lassign [pin NINV/D] lx ly
rise enb $ly h
lassign [pin NINV/S] rx ry
rect m2 [expr {$::tx(vss_col) - 0.15}] [expr {$ry - 0.1}] $rx [expr {$ry + 0.1}]
rise vss_col $ry h
lassign [pin NINV/G] gx gy
rect m2 [expr {$::tx(en) - 0.15}] [expr {$gy - 0.1}] $gx [expr {$gy + 0.1}]
rise en $gy h

# Shield: source to nry, drain over Metal4 to the nrep track, gate up to vrst (below).
set hs [pin MSH/S] ; set hd [pin MSH/D]
rise nry [lindex $hs 1] h
set hop_x [expr {$::tx(nry) + 2.0}]
via via2 $hop_x [lindex $hd 1] m2 h m3 v
via via3 $hop_x [lindex $hd 1] m3 v m4 h
rect m3 [expr {$hop_x - 0.1}] [expr {[lindex $hd 1] - 0.4}] [expr {$hop_x + 0.1}] [expr {[lindex $hd 1] + 0.4}]

foreach x [array names inner] {
    set ys [lsort -real $inner($x)]
    rect m4 [expr {$x - 0.15}] [expr {[lindex $ys 0] - 0.15}] [expr {$x + 0.15}] [expr {[lindex $ys end] + 0.15}]
}

# SUBSTRATE RING
tap psc psd $ring_left $ring_bottom $ring_right [expr {$ring_bottom + 0.3}]
tap psc psd $ring_left [expr {$ring_top - 0.3}] $ring_right $ring_top
tap psc psd $ring_left $ring_bottom [expr {$ring_left + 0.3}] $ring_top
tap psc psd [expr {$ring_right - 0.3}] $ring_bottom $ring_right $ring_top
tap psc psd $ring_left $tie_y $ring_right [expr {$tie_y + 0.3}]
foreach name {vss_col vss_unit vss_source} {
    stack $::tx($name) [expr {$ring_bottom + 0.15}]
    reach $name [expr {$ring_bottom + 0.15}]
}

# PHOTODIODE MIRRORS AND RETURN MIRROR
bar namb [expr {$ring_top + 1.0}]
bar ramp [expr {$ring_top + 2.0}]
set sw_y [expr {$ring_top + 3.5}]
set pmos_y [expr {$sw_y + 3.4}]
set well_bottom [expr {$sw_y - 0.6}]
set y $pmos_y
set i 0
foreach kind $prow {
    set b [place MP$i sg13_lv_pmos $x0 $y 0 w $mirror_w l $mirror_l botc 0]
    pad MP$i
    set y [expr {[lindex $b 3] + $row_gap}]
    set column_w [expr {[lindex $b 2] - $x0}]
    incr i
}
# The return pair stands turned beside the column, drains down, so its length only sets the well's height.
set b [place MRD sg13_lv_pmos [expr {$x0 + $column_w + 1.0}] $pmos_y 270 w $ret_w l $ret_l botc 0]
set b [place MRO sg13_lv_pmos [expr {[lindex $b 2] + $row_gap}] $pmos_y 270 w $ret_w l $ret_l botc 0]
set well_left $x0
set well_w [expr {[lindex $b 2] - $x0}]
bar vdd [expr {max($y - $row_gap, [lindex $b 3]) + 0.8}]
track vdd [lindex [pin MP0/S] 0]

proc diode {inst} {
    lassign [pin $inst/D] lx ly
    lassign [pin $inst/G] gx gy
    rect m2 [expr {$lx - 0.1}] $ly [expr {$lx + 0.7}] [expr {$gy + 0.145}]
}

set i 0
foreach kind $prow {
    lassign [pin MP$i/D] lx ly
    lassign [pin MP$i/S] rx ry
    lassign [pin MP$i/G] gx gy
    switch $kind {
        x  { rect m2 [expr {$lx - 0.1}] $ly [expr {$rx + 0.1}] [expr {$gy + 0.145}] }
        cs -
        ca {
            # wake-up compensation: gate on its mirror's diode, source and drain on en
            rise [expr {$kind eq "cs" ? "pd_sig" : "pd_amb"}] $gy h
            rect m2 [expr {$lx - 0.1}] [expr {$ly - 0.1}] [expr {$rx + 0.1}] [expr {$ly + 0.1}]
            rise en $ly h
            incr i
            continue
        }
        sd { diode MP$i ; rise pd_sig $gy h }
        ad { diode MP$i ; rise pd_amb $gy h }
        so -
        ao {
            set net [expr {$kind eq "so" ? "nsc" : "nac"}]
            rise [expr {$kind eq "so" ? "pd_sig" : "pd_amb"}] $gy h
            rect m2 [expr {$lx - 0.1}] [expr {$ly - 0.1}] [expr {$::tx($net) + 0.15}] [expr {$ly + 0.1}]
            rise $net $ly h
        }
    }
    rise vdd $ry v
    incr i
}

# The return pair's gates and the diode's drain meet nrep on a Metal2 line under the first row.
set ny [expr {$pmos_y - 0.3}]
lassign [pin MRD/D] dx dy
lassign [pin MRD/G] gx gy
rect m2 [expr {$gx - 0.145}] [expr {$ny - 0.1}] $dx [expr {$dy + 0.7}]      ;# diode
set nrep_x $dx
lassign [pin MRO/G] gx gy
rect m2 $nrep_x [expr {$ny - 0.1}] $gx [expr {$ny + 0.1}]
rect m2 [expr {$gx - 0.45}] [expr {$ny - 0.1}] $gx [expr {$dy + 0.7}]       ;# 0.25 from the drain strip
track nrep $nrep_x
rise nrep $dy h
# down to the shield's drain
rect m4 [expr {$nrep_x - 0.15}] [expr {[lindex $hd 1] - 0.15}] [expr {$hop_x + 0.15}] [expr {[lindex $hd 1] + 0.15}]
via via3 $nrep_x [lindex $hd 1] m3 v m4 h
reach nrep [lindex $hd 1]
lassign [pin MRO/D] dx dy
track nrr $dx
rise nrr $dy h
track ramp_return $dx

# SLEEP SWITCHES
# One row under the column, each switch turned with its source up and its drain down: the en inverter's
# pMOS, the signal and ambient copies' switches, and the return's under its unit.
# A turned switch is as wide as a return unit, so its pins stand as far in from its left edge.
set sw_pin [expr {[lindex [pin MRD/D] 0] - [lindex [bounds MRD] 0]}]
set sw_list [list MSWP $x0 MSWS [expr {$::tx(nsc) - $sw_pin}] MSWA [expr {$::tx(nac) - $sw_pin}] \
    MSWR [lindex [bounds MRO] 0]]
# The inverter's pMOS is turned the other way, so that its gate pad stands clear of the lines to the left.
foreach {inst sx} $sw_list {
    set small [expr {$inst in {MSWS MSWR}}]
    set b [place $inst sg13_lv_pmos $sx $sw_y [expr {$inst eq "MSWP" ? 90 : 270}] \
        w [expr {$small ? $swr_w : $sw_w}] l [expr {$small ? $swr_l : $sw_l}] botc 0]
    # A smaller switch is moved so that its pins stand where the return unit's would.
    if {$small} {
        set dx [expr {$sx + $sw_pin - [lindex [pin $inst/S] 0]}]
        select cell $inst
        move to [um [expr {[lindex $b 0] + $dx}]] [um [lindex $b 1]]
        select clear
        # strips and gate pad out to Metal2's minimum area
        foreach term {S D} {
            lassign [pin $inst/$term] px py
            rect m2 [expr {$px - 0.25}] [expr {$py - 0.1}] [expr {$px + 0.5}] [expr {$py + 0.1}]
        }
        lassign [pin $inst/G] px py
        rect m2 [expr {$px - 0.57}] [expr {$py - 0.1}] [expr {$px + 0.15}] [expr {$py + 0.1}]
    }
}
set enb_y [expr {$sw_y - 0.5}]
foreach {inst sx} $sw_list {
    lassign [pin $inst/S] px py
    lassign [pin $inst/D] qx qy
    lassign [pin $inst/G] gx gy
    if {$inst ne "MSWP" && (abs($px - $qx) > 1e-6 || $py < $qy)} { error "$inst not turned source up" }
    switch $inst {
        MSWP {
            # source to the well tap, drain to enb, gate to en
            rect m1 [expr {$well_left - 1.0}] [expr {$py - 0.1}] $px [expr {$py + 0.1}]
            rect m2 [expr {$::tx(enb) - 0.15}] [expr {$qy - 0.1}] $qx [expr {$qy + 0.1}]
            rise enb $qy h
            rect m2 [expr {$gx - 0.1}] [expr {$gy - 0.1}] [expr {$::tx(en) + 0.15}] [expr {$gy + 0.1}]
            rise en $gy h
            continue
        }
        MSWS { rise nsc $py h ; rise ramp_s $qy h }
        MSWA { rise nac $py h ; rise namb_s $qy h }
        MSWR { rise nrr $py h ; rise ramp_return $qy h }
    }
    # gate down to the enb line
    via via2 $gx $gy m2 h m3 v
    rect m3 [expr {$gx - 0.1}] $enb_y [expr {$gx + 0.1}] $gy
    via via2 $gx $enb_y m2 h m3 v
    set enb_right $gx
}
rect m2 [expr {$::tx(enb) - 0.15}] [expr {$enb_y - 0.1}] [expr {$enb_right + 0.15}] [expr {$enb_y + 0.1}]
rise enb $enb_y h
foreach inst {MRD MRO} {
    track vdd_$inst [lindex [pin $inst/S] 0]
    rise vdd_$inst [lindex [pin $inst/S] 1] h
}

# Well taps on both sides, tied to the vdd bar.
set well_top [expr {$::by(vdd) + 0.3}]
foreach strip [list [expr {$well_left - 1.0}] [expr {$well_left + $well_w + 0.7}]] {
    tap nsc nsd $strip [expr {$well_bottom + 0.6}] [expr {$strip + 0.3}] $well_top
    stack [expr {$strip + 0.15}] $::by(vdd)
    via via3 [expr {$strip + 0.15}] $::by(vdd) m3 v m4 h
    meet vdd [expr {$strip + 0.15}]
}
set well_right [expr {$well_left + $well_w + 1.6}]
rect nwell [expr {$well_left - 1.6}] $well_bottom $well_right [expr {$well_top + 0.6}]
foreach name {vdd vdd_MRD vdd_MRO} { cross $name vdd }

# INTEGRATOR AND RESET SWITCH
# The switch stands on the ramp bar beside the well, and the ramp goes up to TopMetal1 at Cint's lower left corner.
set sb [place MRST sg13_lv_nmos [expr {$well_right + 1.0}] [expr {$::by(ramp) - 0.5}] 0 w $rst_w l $rst_l botc 0]
set sx [lindex [pin MRST/D] 0]
via via2 $sx $::by(ramp) m2 v m3 v
via via3 $sx $::by(ramp) m3 v m4 h
rect m3 [expr {$sx - 0.1}] [expr {$::by(ramp) - 0.4}] [expr {$sx + 0.1}] [expr {$::by(ramp) + 0.4}]
meet ramp $sx

set island_x [expr {[lindex $sb 2] + 1.2}]
set top_via_y [expr {$::by(ramp) + 0.95}]
rect m5 [expr {$island_x - 0.5}] [expr {$::by(ramp) - 0.3}] [expr {$island_x + 0.5}] [expr {$top_via_y + 0.5}]
via via4 $island_x $::by(ramp) m4 h m5 v
meet ramp $island_x
rect via5 [expr {$island_x - 0.31}] [expr {$top_via_y - 0.31}] [expr {$island_x + 0.31}] [expr {$top_via_y + 0.31}]

set cap_x [expr {$island_x + 1.5}]
set cap_y [expr {$ring_top + 3.0}]
set n 1
foreach {i j} {0 0 1 0 0 1 1 1} {
    place C$n cap_cmim [expr {$cap_x + $i * $cap_pitch}] [expr {$cap_y + $j * $cap_pitch}] 0 w $cap_side l $cap_side
    incr n
}
set cap_w [expr {2 * $cap_pitch - 0.1}]
set plate [expr {$cap_pitch - 0.1}]
rect m5 [expr {$cap_x + $plate}] $cap_y [expr {$cap_x + $cap_pitch}] [expr {$cap_y + $cap_w}]
rect m5 $cap_x [expr {$cap_y + $plate}] [expr {$cap_x + $cap_w}] [expr {$cap_y + $cap_pitch}]
foreach c {0.5 1.5} {
    set mid [expr {$c * $cap_pitch}]
    rect m6 [expr {$cap_x + $plate - 1.2}] [expr {$cap_y + $mid - 1}] [expr {$cap_x + $cap_pitch + 1.2}] [expr {$cap_y + $mid + 1}]
    rect m6 [expr {$cap_x + $mid - 1}] [expr {$cap_y + $plate - 1.2}] [expr {$cap_x + $mid + 1}] [expr {$cap_y + $cap_pitch + 1.2}]
}
rect m6 [expr {$island_x - 1.0}] [expr {$top_via_y - 0.8}] [expr {$island_x + 1.0}] [expr {$cap_y + 3.0}]
rect m6 [expr {$island_x - 1.0}] [expr {$cap_y + 0.8}] [expr {$cap_x + 3.0}] [expr {$cap_y + 3.0}]

# Bottom plates reach down to a bar of their own, away from the MIM, fed by the units' source track.
if {$::tx(vss_source) < $cap_x + 1} { error "reversing units too short to feed the bottom plates" }
bar vss_cap [expr {$cap_y - 0.9}]
rect m5 $cap_x [expr {$::by(vss_cap) - 0.5}] [expr {$cap_x + $cap_w}] [expr {$cap_y + 0.1}]
for {set cx [expr {$cap_x + 1.0}]} {$cx < $cap_x + $cap_w - 0.5} {set cx [expr {$cx + 2.0}]} {
    via via4 $cx $::by(vss_cap) m4 h m5 v
    meet vss_cap $cx
}
bar vss [expr {$ring_bottom - 0.9}]

# WIRING
cross namb namb
cross namb_unit namb
cross ramp ramp
cross ramp_s ramp
cross namb_s namb
cross ramp_return ramp
cross vss_source vss_cap
foreach name {vss_col vss_unit vss_source} { cross $name vss }

set bottom [expr {$::by(vss) - 0.5}]
set top [expr {max($well_top + 0.6, $cap_y + $cap_w) + 1.0}]
foreach name {ramp pd_sig pd_amb en} { reach $name [expr {$top - 0.15}] }

# vrst steps aside so that it climbs clear of rst.
lassign [pin MRST/S] vx vy
via via2 $vx $vy m2 v m3 h
set vx_up [expr {$vx + 1.0}]
# The shield's gate climbs to the same line.
lassign [pin MSH/G] hgx hgy
rect m2 [expr {$hgx - 0.57}] [expr {$hgy - 0.1}] [expr {$hgx + 0.15}] [expr {$hgy + 0.1}]
via via2 $hgx $hgy m2 h m3 v
rect m3 [expr {$hgx - 0.1}] $hgy [expr {$hgx + 0.1}] $vy
rect m3 [expr {$vx - 0.1}] [expr {$vy - 0.1}] [expr {max($vx_up, $hgx) + 0.1}] [expr {$vy + 0.1}]
rect m3 [expr {$vx_up - 0.1}] $vy [expr {$vx_up + 0.1}] [expr {$top - 0.15}]
lassign [pin MRST/G] gx gy
rect m2 [expr {$gx - 0.1}] [expr {$gy - 0.1}] [expr {$gx + 0.1}] [expr {$gy + 0.65}]
via via2 $gx $gy m2 h m3 v
rect m3 [expr {$gx - 0.1}] $gy [expr {$gx + 0.1}] [expr {$top - 0.15}]

foreach name [array names ::tx] {
    if {[llength $::ty($name)] == 0} continue
    set ys [lsort -real $::ty($name)]
    # A track with a single reach still keeps Metal3's minimum area.
    set y2 [expr {max([lindex $ys end], [lindex $ys 0] + 0.3)}]
    rect m3 [expr {$::tx($name) - 0.15}] [expr {[lindex $ys 0] - 0.15}] [expr {$::tx($name) + 0.15}] [expr {$y2 + 0.15}]
}
foreach name [array names ::by] {
    set xs [lsort -real $::bx($name)]
    rect m4 [expr {[lindex $xs 0] - 0.15}] [expr {$::by($name) - 0.2}] [expr {[lindex $xs end] + 0.15}] [expr {$::by($name) + 0.2}]
}

# PORTS
proc label_port {name layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make
}
label_port ramp m3 $::tx(ramp) [expr {$top - 0.3}]
label_port pd_sig m3 $::tx(pd_sig) [expr {$top - 0.3}]
label_port pd_amb m3 $::tx(pd_amb) [expr {$top - 0.3}]
label_port en m3 $::tx(en) [expr {$top - 0.3}]
label_port rst m3 $gx [expr {$top - 0.3}]
label_port vrst m3 $vx_up [expr {$top - 0.3}]
label_port vdd m4 [expr {$x0 + 0.5}] $::by(vdd)
label_port vss m4 [expr {$::tx(vss_col) + 0.5}] $::by(vss)

# CHECK AND WRITE
select top cell
drc check
drc catchup
set errors [drc listall why]
puts "magic drc: [expr {[llength $errors] / 2}] rule(s) broken"
foreach {why boxes} $errors { puts "  $why: [llength $boxes] at $boxes" }
file mkdir $out
gds write $out/lfc_core.gds
if {[llength $errors] > 0} { exit 1 }
quit -noprompt
