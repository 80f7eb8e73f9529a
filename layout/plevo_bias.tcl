# plevo_bias layout

drc off
cellname create plevo_bias
load plevo_bias
units microns
source [file join [file dirname [info script]] procs.tcl]

# Build the devices. The master is one diffusion of four 20 um fingers, the finger of the tail,
# the outer two being dummies, so that every active finger sees the same poly on both sides. Its gates are left
# unjoined by the generator, because the dummy gates go to vss.
puts "plevo_bias: building devices"
set master [magic::gencell_makecell sg13g2::sg13_hv_nmos w 20 l 2 nf 4 m 1 guard 1 topc 1 botc 1 \
    conn_gates 0 viagate 100 viasrc 90 viadrn 90 full_metal 1 doports 0]
set res [magic::gencell_makecell sg13g2::rppd w 1 l 7.5 bar 0 doports 0]
load plevo_bias

# Generator geometry from the master's centre: S/D stripes (Metal2, 0.2 um) every 2.38 um out to
# +-4.76 um and up to y = +-8.98 um, gate pads (Metal2) 1.78 um wide from y = +-10.075 to +-10.365 um,
# guard ring Metal1 at x = +-5.27 um, 0.16 um wide. Resistor: end pads (Metal2) at y = +-3.99 um,
# ring Metal1 at y = +-4.74 um and its pSD ring 1.21 um out from its centre.
set x_res -9.9
set x_left -11.6
set x_right 8.8
set x_ring 5.27
set sources {-4.76 -2.38 2.38 4.76}
set drains {0}

place $master 0 0
place $res $x_res 0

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
rect m3 [expr {$x_res - 0.2}] 10.55 $x_right 11.25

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

# Run the resistor's upper end to the nb strap
rect via2 [expr {$x_res - 0.3}] 3.87 [expr {$x_res + 0.3}] 4.11
rect m3 [expr {$x_res - 0.2}] 3.8 [expr {$x_res + 0.2}] 11.25

# Run its lower end to the left edge
rect via2 [expr {$x_res - 0.3}] -4.11 [expr {$x_res + 0.3}] -3.87
rect m3 $x_left -4.39 [expr {$x_res + 0.4}] -3.59

# Tie its ring to the vss rail
rect via1 [expr {$x_res - 0.15}] -4.95 [expr {$x_res + 0.15}] -4.65
rect m2 [expr {$x_res - 0.2}] -12.4 [expr {$x_res + 0.2}] -4.65
rect via2 [expr {$x_res - 0.15}] -12.3 [expr {$x_res + 0.15}] -11.7

# Label the ports, in the schematic's order
puts "plevo_bias: labelling ports and writing GDS"
pin iref 1 m3 [expr {$x_left + 0.4}] -3.99
pin nb 2 m3 [expr {$x_right - 0.4}] 10.9
pin vdd 3 m3 0 12.4
pin vss 4 m3 0 -12.0

select top cell
puts "plevo_bias bbox: [box values]"
gds write plevo_bias
quit -noprompt
