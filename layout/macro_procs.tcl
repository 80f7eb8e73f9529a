# Routing procedures shared by the two macros

# paint a via centred on x, y with both metals 0.1 um beyond the cut area
proc via {cut x y {hx 0.15} {hy 0.15}} {
    set metals {via2 {m2 m3} via3 {m3 m4} via4 {m4 m5}}
    foreach layer [dict get $metals $cut] {
        rect $layer [expr {$x - $hx - 0.1}] [expr {$y - $hy - 0.1}] [expr {$x + $hx + 0.1}] [expr {$y + $hy + 0.1}]
    }
    rect $cut [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

# paint a row of vias along a strap
proc vias {cut x1 x2 y {pitch 1.0}} {
    for {set x $x1} {$x <= $x2 + 1e-6} {set x [expr {$x + $pitch}]} {
        via $cut $x $y
    }
}
