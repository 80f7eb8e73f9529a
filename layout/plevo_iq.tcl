# plevo I/Q pair macro

drc off
gds readonly true
puts "plevo_iq: reading plevo"
gds read plevo.gds
cellname create plevo_iq
load plevo_iq
units microns
source [file join [file dirname [info script]] procs.tcl]
source [file join [file dirname [info script]] macro_procs.tcl]

# Take the channel's floorplan in um from plevo.tcl. The centre line runs through the middle of
# the outer ring along the channel's top edge, which the two channels share.
set ring_w 3.0
set xl -64.0; set yt 227.0
set x_left -68.0; set x_right 225.0; set y_bottom -4.0
set y_mid [expr {$yt + $ring_w + 1.0 + $ring_w / 2.0}]
set y_top [expr {2.0 * $y_mid - $y_bottom}]
set x_rsel 112.0
set x_en -59.5
set x_vcm 58.69;   set y_vcm 3.5
set y_inp 164.0;   set y_inn 202.0
set y_outp 191.0;  set y_outn 175.0
set y_iref 8.61

# mirror a height of the I channel into the Q channel
proc mirror {y} {
    global y_mid
    return [expr {2.0 * $y_mid - $y}]
}

# paint in the I channel and mirrored in the Q channel
proc both {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer $x1 [mirror $y1] $x2 [mirror $y2]
}

proc both_via {cut x y {hx 0.15} {hy 0.15}} {
    via $cut $x $y $hx $hy
    via $cut $x [mirror $y] $hx $hy
}

# Place I as drawn and Q flipped upside down about the centre line
puts "plevo_iq: placing the channels"
place plevo 0 0
place plevo 0 [expr {2.0 * $y_mid}] v
select top cell
set bbox [box values]
puts "plevo_iq bbox: $bbox"
set expected [list [fmt $x_left] [fmt $y_bottom] [fmt $x_right] [fmt $y_top]]
foreach value $bbox want $expected {
    if {abs([string map {um {}} $value] - $want) > 1e-3} {
        puts "plevo_iq: the pair spans $bbox, not $expected; the channel's floorplan has changed"
        quit -noprompt
    }
}

# Bridge the two vss rings across the shared vdd ring on Metal5. The bridge at the left corner
# also carries the vss pin out to the edge.
puts "plevo_iq: bridging vss"
foreach {x1 x2} {-68.0 -61.0 -30.0 -27.0 10.0 13.0 50.0 53.0 90.0 93.0 130.0 133.0 170.0 173.0} {
    rect m5 $x1 $yt $x2 [mirror $yt]
    set x3 [expr {max($x1, $xl)}]
    both via4 [expr {$x3 + 0.4}] [expr {$yt + 0.4}] [expr {$x2 - 0.4}] [expr {$yt + $ring_w - 0.4}]
}

# join the two rsel stubs on the centre line and run them to the right edge
puts "plevo_iq: routing rsel, en and vcmref"
rect m2 [expr {$x_rsel - 0.4}] [expr {$y_mid - 0.4}] $x_right [expr {$y_mid + 0.4}]

# join the two en stubs on the centre line and run them to the left edge, where rsel has no room
rect m2 $x_left [expr {$y_mid - 0.4}] [expr {$x_en + 0.3}] [expr {$y_mid + 0.4}]

# Run vcmref from the right edge down the right vdd ring and along the outer edge rings to
# each channel's stub, on Metal5 and mirrored. The left side is kept free because the inputs
# enter there. The stubs are lengthened above the inner ring to make room for the via stack.
set x_vcol 223.0
set y_vrun -2.5
set y_vstack [expr {$y_vcm + 2.1}]
rect m5 [expr {$x_vcol - 0.5}] [expr {$y_mid - 0.5}] $x_right [expr {$y_mid + 0.5}]
both m5 [expr {$x_vcol - 0.5}] [expr {$y_vrun - 0.5}] [expr {$x_vcol + 0.5}] $y_mid
both m5 [expr {$x_vcm - 0.5}] [expr {$y_vrun - 0.5}] [expr {$x_vcol + 0.5}] [expr {$y_vrun + 0.5}]
both m5 [expr {$x_vcm - 0.5}] [expr {$y_vrun - 0.5}] [expr {$x_vcm + 0.5}] [expr {$y_vstack + 0.5}]
both m3 [expr {$x_vcm - 0.5}] $y_vcm [expr {$x_vcm + 0.5}] [expr {$y_vstack + 0.5}]
both_via via3 $x_vcm $y_vstack
both_via via4 $x_vcm $y_vstack

# paint a port's box in the top cell and label it there
proc edge_pin {name index layer x y dx dy} {
    rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    pin $name $index $layer $x $y $dx $dy
}

# Label the ports, in the schematic's order
puts "plevo_iq: labelling ports and writing GDS and LEF"
set x_in [expr {$x_left + 0.5}]
set x_out [expr {$x_right - 0.5}]
edge_pin inp_i 1 m3 $x_in $y_inp 0.5 0.5
edge_pin inn_i 2 m3 $x_in $y_inn 0.5 0.5
edge_pin outp_i 3 m3 $x_out $y_outp 0.5 0.4
edge_pin outn_i 4 m3 $x_out $y_outn 0.5 0.4
edge_pin inp_q 5 m3 $x_in [mirror $y_inp] 0.5 0.5
edge_pin inn_q 6 m3 $x_in [mirror $y_inn] 0.5 0.5
edge_pin outp_q 7 m3 $x_out [mirror $y_outp] 0.5 0.4
edge_pin outn_q 8 m3 $x_out [mirror $y_outn] 0.5 0.4
edge_pin rsel 9 m2 $x_out $y_mid 0.5 0.4
edge_pin en 10 m2 $x_in $y_mid 0.5 0.4
edge_pin iref_i 11 m3 $x_in $y_iref 0.5 0.35
edge_pin iref_q 12 m3 $x_in [mirror $y_iref] 0.5 0.35
edge_pin vcmref 13 m5 $x_out $y_mid 0.5 0.5
edge_pin vdd 14 m4 [expr {$x_left + 1.5}] 100.0 1.5 1.5
edge_pin vss 15 m5 $x_in $y_mid 0.5 0.5

# give each port its direction and use for the LEF
foreach {name class use} {inp_i input signal inn_i input signal outp_i output signal outn_i output signal
        inp_q input signal inn_q input signal outp_q output signal outn_q output signal
        rsel input signal en input signal iref_i input signal iref_q input signal vcmref input signal
        vdd inout power vss inout ground} {
    port $name class $class
    port $name use $use
}

select top cell
gds write plevo_iq.gds
lef write plevo_iq -pinonly
quit -noprompt
