# Helpers that every layout script sources: sizes in um on Magic's 5 nm grid, a painted rectangle, and
# the place of a labelled terminal.
proc um {v} { return "[format %.3f [expr {round($v * 200) / 200.0}]]um" }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# findlabel leaves the box where it was when no label matches, so the box starts off the layout.
proc pin {term} {
    box values -100000 -100000 -100000 -100000
    findlabel $term
    lassign [box values] x y
    if {$x == -100000 && $y == -100000} { error "no label $term" }
    return [list $x $y]
}
