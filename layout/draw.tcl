# ----------------------------------------------------------------------------
# draw.tcl  Drawing procedures shared by the Magic scripts
# ----------------------------------------------------------------------------
# Coordinates are in um on Magic's internal grid of 5 nm.

proc i {value} {return [expr {round($value * 200)}]}

proc rect {layer x1 y1 x2 y2} {
    box values [i $x1] [i $y1] [i $x2] [i $y2]
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.2}]   [expr {$y - 0.2}]   [expr {$x + 0.2}]   [expr {$y + 0.2}]
    rect via2   [expr {$x - 0.14}]  [expr {$y - 0.14}]  [expr {$x + 0.14}]  [expr {$y + 0.14}]
}

proc bus {y x1 x2 {width 0.4}} {
    rect metal2 $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]
}

proc spine {x y1 y2} {
    rect metal3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
}

# ----------------------------------------------------------------------------
# Guard rings
# ----------------------------------------------------------------------------
# A tap strip carries contacts, li and metal1 over its whole length. A
# ring is four strips.

proc tap {type contact x1 y1 x2 y2} {
    rect $type  $x1 $y1 $x2 $y2
    rect locali [expr {$x1 + 0.085}] [expr {$y1 + 0.085}] [expr {$x2 - 0.085}] [expr {$y2 - 0.085}]
    rect metal1 $x1 $y1 $x2 $y2
    foreach layer [list $contact mcon] {
        rect $layer [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
    }
}

proc ring {type contact x1 y1 x2 y2} {
    tap $type $contact $x1 $y1 $x2 [expr {$y1 + 0.5}]
    tap $type $contact $x1 [expr {$y2 - 0.5}] $x2 $y2
    tap $type $contact $x1 $y1 [expr {$x1 + 0.5}] $y2
    tap $type $contact [expr {$x2 - 0.5}] $y1 $x2 $y2
}
