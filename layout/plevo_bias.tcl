# plevo_bias layout

drc off
cellname create plevo_bias
load plevo_bias
units microns
source [file join [file dirname [info script]] procs.tcl]

# Build the devices. The master is one diffusion of four 20 um fingers, the finger of the tail,
# the outer two being dummies, so that every active finger sees the same poly on both sides. Its gates are left
# unjoined by the generator, because the dummy gates go to vss. The en buffer, the iref switch and MD
# take S/D vias at 70 %, as in the second stage's column, which keeps a 1 um finger's stripe 0.21 um
# from its gate band (M2.b).
puts "plevo_bias: building devices"
set master [magic::gencell_makecell sg13g2::sg13_hv_nmos w 20 l 2 nf 4 m 1 guard 1 topc 1 botc 1 \
    conn_gates 0 viagate 100 viasrc 90 viadrn 90 full_metal 1 doports 0]
set small {m 1 guard 1 topc 1 botc 1 conn_gates 1 viagate 100 viasrc 70 viadrn 70 full_metal 1 doports 0}
set n1 [magic::gencell_makecell sg13g2::sg13_hv_nmos w 1 l 0.45 nf 1 {*}$small]
set n2 [magic::gencell_makecell sg13g2::sg13_hv_nmos w 2 l 0.45 nf 1 {*}$small]
set n4 [magic::gencell_makecell sg13g2::sg13_hv_nmos w 4 l 0.45 nf 1 {*}$small]
set p2 [magic::gencell_makecell sg13g2::sg13_hv_pmos w 2 l 0.45 nf 1 {*}$small]
set p8 [magic::gencell_makecell sg13g2::sg13_hv_pmos w 8 l 0.45 nf 1 {*}$small]
set res [magic::gencell_makecell sg13g2::rppd w 1 l 7.5 bar 0 doports 0]
load plevo_bias

# Generator geometry from the master's centre: S/D stripes (Metal2, 0.2 um) every 2.38 um out to
# +-4.76 um and up to y = +-8.98 um, gate pads (Metal2) 1.78 um wide from y = +-10.075 to +-10.365 um,
# guard ring Metal1 at x = +-5.27 um, 0.16 um wide. Small devices: stripes at +-0.415, gate bands
# (Metal2, 0.29 um) at +-(w/2 + 0.22), tap ring outside +-1.075 by +-(w/2 + 0.74), n-well
# +-1.695 by +-(w/2 + 1.36). Resistor: end pads (Metal2) at +-3.99 um, ring contact at -4.8 um.
set x_left -11.6
set x_right 24.2
set x_ring 5.27
set sources {-4.76 -2.38 2.38 4.76}
set drains {0}

# Set the floorplan right of the master: NMOS column, the net lines, PMOS column, the vdd line,
# then R1
set x_n 9.4
set x_p 17.2
set x_res 22.2
set y_res 2.86
set x_vss 7.0
set x_en 11.8
set x_pd 12.4
set x_enbuf 13.0
set x_nb 13.6
set x_iref 14.2
set x_ir 14.8
set x_vdd 19.6
set y_entop 11.7
set y_irefbot -12.2

place $master 0 0
place $res $x_res $y_res

# Draw the rails along the top and bottom
rect m3 $x_left -12.6 $x_right -11.4
rect m3 $x_left 11.8 $x_right 13.0

# Tie each dummy's gate to its outer source stripe
rect m2 -4.86 8.9 -3.6 10.365
rect m2 3.6 8.9 4.86 10.365

# Join the drains to the active gates (diode connection), and lift nb to Metal3
foreach x $drains {
    rect m2 [expr {$x - 0.1}] 8.9 [expr {$x + 0.1}] 10.1
}
rect m2 -2.08 10.075 2.08 11.3
for {set k 0} {$k < 5} {incr k} {
    set x [expr {-1.6 + 0.8 * $k}]
    rect via2 [expr {$x - 0.15}] 10.75 [expr {$x + 0.15}] 11.05
}
rect m3 -2.1 10.55 $x_right 11.25

# Strap the sources and the guard ring down to the vss rail
rect m3 [expr {-$x_ring - 0.65}] -11.4 [expr {$x_ring + 0.65}] -0.3
foreach x $sources {
    rect via2 [expr {$x - 0.1}] -8.8 [expr {$x + 0.1}] -0.5
}
foreach dir {-1 1} {
    set a [expr {$dir * ($x_ring - 0.08)}]
    set b [expr {$dir * ($x_ring + 0.58)}]
    set c [expr {$dir * ($x_ring + 0.12)}]
    rect m1 [expr {min($a, $b)}] -9.3 [expr {max($a, $b)}] -0.5
    rect via1 [expr {min($b, $c)}] -9.3 [expr {max($b, $c)}] -0.5
    rect via2 [expr {min($b, $c)}] -9.3 [expr {max($b, $c)}] -0.5
}

# paint a Metal3 stub from x1 to x2 with a minimum Via2 at each end
proc stub {y x1 x2} {
    rect via2 [expr {$x1 - 0.1}] [expr {$y - 0.1}] [expr {$x1 + 0.1}] [expr {$y + 0.1}]
    rect via2 [expr {$x2 - 0.1}] [expr {$y - 0.1}] [expr {$x2 + 0.1}] [expr {$y + 0.1}]
    rect m3 [expr {min($x1, $x2) - 0.1}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.1}] [expr {$y + 0.15}]
}

# widen a stripe's Metal2 at its via, because a 1 um finger's stripe alone is under the Metal2 area (M2.d)
proc pad {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {$y + 0.3}]
}

# Place the NMOS column from the bottom: MI1N, MI2N, MSN, MD. The left stripe of an inverter or MD
# is its source, on vss, and its ring is tied to it. Each entry gives the stripes' and the gate's
# line, the gate band (1 upper, -1 lower) and the heights of the left and right stripes' stubs.
puts "plevo_bias: placing the en buffer, the iref switch and MD"
foreach {cell y w left right gate band y_left y_right} [list \
        $n1 -9.76 1 $x_vss $x_pd $x_en 1 0 0 \
        $n1 -5.74 1 $x_vss $x_enbuf $x_pd 1 0 0 \
        $n4 -0.22 4 $x_iref $x_ir $x_enbuf 1 -0.8 0.8 \
        $n2 5.8 2 $x_vss $x_nb $x_pd 1 0 0] {
    place $cell $x_n $y
    set xl [expr {$x_n - 0.415}]
    set xr [expr {$x_n + 0.415}]
    pad $xl [expr {$y + $y_left}]
    pad $xr [expr {$y + $y_right}]
    stub [expr {$y + $y_left}] $xl $left
    stub [expr {$y + $y_right}] $xr $right
    stub [expr {$y + $band * ($w / 2.0 + 0.22)}] $x_n $gate
    if {$left == $x_vss} {
        rect m1 [expr {$x_n - 0.9}] [expr {$y - 0.15}] [expr {$x_n - 0.5}] [expr {$y + 0.15}]
    }
}

# tie MSN's ring to vss through MD's
rect m1 [expr {$x_n - 0.15}] 2.4 [expr {$x_n + 0.15}] 4.2

# Place the PMOS column from the bottom: MI1P, MI2P, MSP. The right stripe of an inverter is its
# source, on vdd, and its ring is tied to it. MSP takes both stripes to the lines on its left.
foreach {cell y w left right gate band y_left y_right} [list \
        $p2 -8.66 2 $x_pd $x_vdd $x_en 1 0 0 \
        $p2 -3.64 2 $x_enbuf $x_vdd $x_pd 1 0 0 \
        $p8 4.38 8 $x_ir $x_iref $x_pd 1 -1.0 1.0] {
    place $cell $x_p $y
    set xl [expr {$x_p - 0.415}]
    set xr [expr {$x_p + 0.415}]
    pad $xl [expr {$y + $y_left}]
    pad $xr [expr {$y + $y_right}]
    stub [expr {$y + $y_left}] $xl $left
    stub [expr {$y + $y_right}] $xr $right
    stub [expr {$y + $band * ($w / 2.0 + 0.22)}] $x_p $gate
    if {$right == $x_vdd} {
        rect m1 [expr {$x_p + 0.5}] [expr {$y - 0.15}] [expr {$x_p + 0.9}] [expr {$y + 0.15}]
    }
}

# Merge the three n-wells, and tie MSP's ring to vdd through MI2P's
rect nwell [expr {$x_p - 1.695}] -11.02 [expr {$x_p + 1.695}] 9.74
rect m1 [expr {$x_p - 0.15}] -1.97 [expr {$x_p + 0.15}] -0.29

# Run R1's lower end (ir) to its line under the PMOS column's gap, its upper end up to the nb
# strap, and its ring down to the vss rail
stub [expr {$y_res - 3.99}] $x_res $x_ir
rect m2 [expr {$x_res - 0.2}] [expr {$y_res + 3.99}] [expr {$x_res + 0.2}] 11.1
rect via2 [expr {$x_res - 0.15}] 10.75 [expr {$x_res + 0.15}] 11.05
rect via1 [expr {$x_res - 0.15}] [expr {$y_res - 4.95}] [expr {$x_res + 0.15}] [expr {$y_res - 4.65}]
rect m2 [expr {$x_res - 0.2}] -12.4 [expr {$x_res + 0.2}] [expr {$y_res - 4.65}]
rect via2 [expr {$x_res - 0.15}] -12.3 [expr {$x_res + 0.15}] -11.7

# Draw the net lines, each 0.2 um past its end vias (V2.c1), and the supply lines into the rails
rect m2 [expr {$x_vss - 0.1}] -11.75 [expr {$x_vss + 0.1}] 6.0
rect via2 [expr {$x_vss - 0.1}] -11.7 [expr {$x_vss + 0.1}] -11.5
rect m2 [expr {$x_vdd - 0.1}] -8.86 [expr {$x_vdd + 0.1}] 12.2
rect via2 [expr {$x_vdd - 0.1}] 11.9 [expr {$x_vdd + 0.1}] 12.1
rect m2 [expr {$x_en - 0.1}] -9.24 [expr {$x_en + 0.1}] [expr {$y_entop + 0.15}]
rect m2 [expr {$x_pd - 0.1}] -9.96 [expr {$x_pd + 0.1}] 13.0
rect m2 [expr {$x_enbuf - 0.1}] -5.94 [expr {$x_enbuf + 0.1}] 13.0
rect m2 [expr {$x_nb - 0.1}] 5.6 [expr {$x_nb + 0.1}] 11.1
rect via2 [expr {$x_nb - 0.1}] 10.8 [expr {$x_nb + 0.1}] 11.0
rect m2 [expr {$x_iref - 0.1}] [expr {$y_irefbot - 0.15}] [expr {$x_iref + 0.1}] 5.58
rect m2 [expr {$x_ir - 0.1}] -1.33 [expr {$x_ir + 0.1}] 3.58

# Bring en from the left edge over the master, under the vdd rail
rect m2 $x_left [expr {$y_entop - 0.15}] [expr {$x_en + 0.1}] [expr {$y_entop + 0.15}]

# Bring iref from the left edge down and along the bottom, under the vss rail
rect m3 $x_left -4.39 -10.4 -3.59
rect via2 [expr {-10.8 - 0.1}] [expr {-3.99 - 0.1}] [expr {-10.8 + 0.1}] [expr {-3.99 + 0.1}]
rect m2 -11.0 [expr {$y_irefbot - 0.15}] -10.6 -3.79
rect m2 -11.0 [expr {$y_irefbot - 0.15}] [expr {$x_iref + 0.1}] [expr {$y_irefbot + 0.15}]

# Label the ports, in the schematic's order
puts "plevo_bias: labelling ports and writing GDS"
pin iref 1 m3 [expr {$x_left + 0.4}] -3.99
pin en 2 m2 [expr {$x_left + 0.2}] $y_entop
pin nb 3 m3 [expr {$x_right - 0.4}] 10.9
pin pd 4 m2 $x_pd 12.8
pin en_buf 5 m2 $x_enbuf 12.8
pin vdd 6 m3 0 12.4
pin vss 7 m3 0 -12.0

select top cell
puts "plevo_bias bbox: [box values]"
gds write plevo_bias
quit -noprompt
