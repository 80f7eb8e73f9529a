# Drawing procedures shared by the layout scripts

proc fmt {value} {
    return [format %.3f $value]
}

# paint a rectangle, corners in um in either order
proc rect {layer x1 y1 x2 y2} {
    box values [fmt [expr {min($x1, $x2)}]]um [fmt [expr {min($y1, $y2)}]]um \
        [fmt [expr {max($x1, $x2)}]]um [fmt [expr {max($y1, $y2)}]]um
    paint $layer
}

# paint on side 1 (s = -1) or mirrored on side 2 (s = 1)
proc mrect {layer s x1 y1 x2 y2} {
    rect $layer [expr {$s * $x1}] $y1 [expr {$s * $x2}] $y2
}

proc place {cell x y {orient 0}} {
    box values [fmt $x]um [fmt $y]um [fmt $x]um [fmt $y]um
    getcell $cell $orient child 0 0 parent [fmt $x]um [fmt $y]um
}

# draw a tap ring on the 10 nm grid
proc ring {diff cont x1 y1 x2 y2 {width 0.3}} {
    foreach v {x1 y1 x2 y2} {
        set $v [expr {round([set $v] * 100.0) / 100.0}]
    }
    set sides [list \
        $x1 $y1 $x2 [expr {$y1 + $width}] \
        $x1 [expr {$y2 - $width}] $x2 $y2 \
        $x1 $y1 [expr {$x1 + $width}] $y2 \
        [expr {$x2 - $width}] $y1 $x2 $y2]
    foreach {a b c d} $sides {
        rect $diff $a $b $c $d
        rect m1 $a $b $c $d
    }
    foreach {a b c d} $sides {
        rect $cont [expr {$a + 0.07}] [expr {$b + 0.07}] [expr {$c - 0.07}] [expr {$d - 0.07}]
    }
}

# label a port on metal, at a point or over a box of half-sizes dx and dy
proc pin {name index layer x y {dx 0} {dy 0}} {
    box values [fmt [expr {$x - $dx}]]um [fmt [expr {$y - $dy}]]um [fmt [expr {$x + $dx}]]um [fmt [expr {$y + $dy}]]um
    label $name FreeSans 0.5 0 0 0 c $layer
    port make $index
}
