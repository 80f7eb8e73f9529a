# plevo_cmfb layout

drc off
cellname create plevo_cmfb
load plevo_cmfb
units microns
source [file join [file dirname [info script]] procs.tcl]

# paint a via of half-size h centred on x, y
proc via {layer x y {h 0.1}} {
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# stack vias with a 0.5 um pad of metal on either side of each cut
proc stack {x y cuts} {
    set metals {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5}}
    foreach cut $cuts {
        foreach metal [dict get $metals $cut] {
            via $metal $x $y 0.25
        }
        via $cut $x $y
    }
}

# Build the devices. The generator's w is one finger's width. The error pair is one
# six-finger device with its gates left apart, so that the fingers can be wired as
# D MN2 MN1 MN1 MN2 D on shared diffusion. Each resistor is drawn as two equal strips
# in series, which LVS merges into the schematic's one device.
puts "plevo_cmfb: building devices"
set mos {m 1 guard 0 topc 1 botc 1 conn_gates 1 viagate 100 viasrc 80 viadrn 80 full_metal 1 doports 0}
set pair_cell  [magic::gencell_makecell sg13g2::sg13_hv_nmos w 6 l 0.8 nf 6 {*}[dict replace $mos conn_gates 0]]
set tail_cell  [magic::gencell_makecell sg13g2::sg13_hv_nmos w 15 l 1 nf 4 {*}$mos]
set load_cell  [magic::gencell_makecell sg13g2::sg13_hv_pmos w 10 l 1 nf 2 {*}$mos]
set dummy_cell [magic::gencell_makecell sg13g2::sg13_hv_pmos w 10 l 1 nf 1 {*}$mos]
set rp_cell    [magic::gencell_makecell sg13g2::rppd w 1 l 38.5 bar 0 guard 0 doports 0]
set rs_cell    [magic::gencell_makecell sg13g2::rhigh w 0.5 l 34 bar 0 guard 0 doports 0]
set cs_cell    [magic::gencell_makecell sg13g2::cap_cmim w 14 l 14 doports 0]
load plevo_cmfb

# Generator geometry from each device's centre: pair stripes every 1.18 um out to
# +-3.54 um and gate pads at +-3.22 um; tail stripes every 1.38 um and gate bars at
# +-7.72 um; load stripes at 0 and +-1.38 um, gate bars at +-5.22 um; rppd ends at
# +-19.49 um, rhigh ends at +-17.24 um; cap_cmim Metal5 +-7.6, MIM +-7.0, TopMetal1 +-6.8 um.

# Set the floorplan: the loads, the error pair with its tail and the capacitors in
# the lower row, the load resistors and the sense resistors in the upper row
set x_load 10.72; set y_load 12.2
set x_pair 27.16; set y_pair 9.7
set x_tail 34.66; set y_tail 9.2
set x_cap1 47.2; set x_cap2 63.2; set y_cap 9.4
set x_rp 20.76; set y_rp 26.27
set x_rs 60.51; set y_rs 27.5
set width 79.02
set height 33.6
set y_riser 18.7

# Place the loads as D MP1 MP2 MP2 MP1 D in one n-well
puts "plevo_cmfb: placing the loads"
set units [list -5.4 1 -1.8 2 1.8 2 5.4 1]
foreach {dx side} $units {
    place $load_cell [expr {$x_load + $dx}] $y_load
}
place $dummy_cell [expr {$x_load - 8.3}] $y_load
place $dummy_cell [expr {$x_load + 8.3}] $y_load
rect nwell 0 [expr {$y_load - 6.87}] [expr {$x_load + 10.72}] [expr {$y_load + 6.87}]
ring hvnsd hvnsc [expr {$x_load - 10.1}] [expr {$y_load - 6.25}] [expr {$x_load + 10.1}] [expr {$y_load + 6.25}] 0.4

# tie each unit's gate to its drain, the middle stripe
foreach {dx side} $units {
    set x [expr {$x_load + $dx}]
    rect m2 [expr {$x - 0.1}] [expr {$y_load + 3.9}] [expr {$x + 0.1}] [expr {$y_load + 5.2}]
    rect m2 [expr {$x - 0.3}] [expr {$y_load + 4.9}] [expr {$x + 0.3}] [expr {$y_load + 5.2}]
}

# join drains (cmc, dref) and sources (sp1, sp2) on Metal3 straps
set y_cmc [expr {$y_load - 2.0}]
set y_dref [expr {$y_load - 3.0}]
set y_sp1 [expr {$y_load + 2.6}]
set y_sp2 [expr {$y_load + 1.6}]
rect m3 0 [expr {$y_cmc - 0.2}] [expr {$x_pair + 0.2}] [expr {$y_cmc + 0.2}]
rect m3 [expr {$x_load - 2.0}] [expr {$y_dref - 0.2}] [expr {$x_pair + 3.74}] [expr {$y_dref + 0.2}]
rect m3 1.8 [expr {$y_sp1 - 0.2}] [expr {$x_load + 6.98}] [expr {$y_sp1 + 0.2}]
rect m3 3.0 [expr {$y_sp2 - 0.2}] [expr {$x_load + 3.38}] [expr {$y_sp2 + 0.2}]
foreach {dx side} $units {
    set x [expr {$x_load + $dx}]
    if {$side == 1} {set yd $y_cmc; set ys $y_sp1} else {set yd $y_dref; set ys $y_sp2}
    via via2 $x $yd
    via via2 [expr {$x - 1.38}] $ys
    via via2 [expr {$x + 1.38}] $ys
}

# tie the dummies to the ring
foreach s {-1 1} {
    set xd [expr {$x_load + $s * 8.3}]
    set xr [expr {$x_load + $s * 9.9}]
    set xi [expr {$xd - $s * 0.84}]
    rect m1 [expr {min($xi, $xr)}] [expr {$y_load - 0.2}] [expr {max($xi, $xr)}] [expr {$y_load + 0.2}]
    rect m1 [expr {$xd - 0.42}] [expr {$y_load + 5.115}] [expr {$xd + 0.42}] [expr {$y_load + 6.0}]
}

# Place the error pair and the tail in one tap ring
puts "plevo_cmfb: placing the error pair and tail"
place $pair_cell $x_pair $y_pair
place $tail_cell $x_tail $y_tail
set nring [list 22.2 0.6 [expr {$x_tail + 4.16}] 17.8]
ring hvpsd hvpsc {*}$nring 0.4

# join the tail drains and the pair's sources (es), the second and fourth stripes
set y_es [expr {$y_pair - 1.5}]
rect m3 [expr {$x_pair - 1.38}] [expr {$y_es - 0.2}] [expr {$x_tail + 1.58}] [expr {$y_es + 0.2}]
foreach x [list [expr {$x_pair - 1.18}] [expr {$x_pair + 1.18}] [expr {$x_tail - 1.38}] [expr {$x_tail + 1.38}]] {
    via via2 $x $y_es
}

# join MN1's drain (cmc, the middle stripe) and MN2's and the dummies' (dref, the outer four)
via via2 $x_pair $y_cmc
foreach dx {-3.54 -2.36 2.36 3.54} {
    via via2 [expr {$x_pair + $dx}] $y_dref
}

# tie the tail sources to the ring and down to the vss rail
set y_src [expr {$y_tail - 4.2}]
set x_nring [expr {$x_tail + 3.96}]
rect m3 [expr {$x_tail - 2.96}] [expr {$y_src - 0.2}] [expr {$x_nring + 0.2}] [expr {$y_src + 0.2}]
foreach dx {-2.76 0 2.76} {
    via via2 [expr {$x_tail + $dx}] $y_src
}
stack $x_nring $y_src {via1 via2}
rect m3 [expr {$x_nring - 0.2}] 0 [expr {$x_nring + 0.2}] $y_src

# join the MN1 gates (vsense) on top and the MN2 gates (vcmref) below
set y_gtop [expr {$y_pair + 3.22}]
set y_gbot [expr {$y_pair - 3.22}]
rect m2 [expr {$x_pair - 0.88}] [expr {$y_gtop - 0.145}] [expr {$x_pair + 0.88}] [expr {$y_gtop + 0.145}]
via via2 $x_pair $y_gtop
foreach s {-1 1} {
    via via2 [expr {$x_pair + $s * 1.77}] $y_gbot
}
rect m3 [expr {$x_pair - 1.97}] [expr {$y_gbot - 0.2}] [expr {$x_pair + 1.97}] [expr {$y_gbot + 0.2}]

# short each dummy's gate to its stripes (dref), so that LVS drops it as a shorted device
foreach s {-1 1} {
    set a [expr {$x_pair + $s * 3.69}]
    set b [expr {$x_pair + $s * 2.61}]
    set c [expr {$x_pair + $s * 3.39}]
    rect m1 [expr {min($a, $b)}] [expr {$y_gtop - 0.105}] [expr {max($a, $b)}] [expr {$y_gtop + 0.105}]
    rect m1 [expr {min($a, $c)}] [expr {$y_pair + 2.9}] [expr {max($a, $c)}] [expr {$y_gtop + 0.105}]
}

# Place the capacitors side by side with their bottom plates (vsense) joined
puts "plevo_cmfb: placing the capacitors"
place $cs_cell $x_cap1 $y_cap
place $cs_cell $x_cap2 $y_cap
rect m5 [expr {$x_cap1 + 7.5}] [expr {$y_cap - 2.0}] [expr {$x_cap2 - 7.5}] [expr {$y_cap + 2.0}]

# take each top plate to its riser above the capacitor's left corner
foreach x [list $x_cap1 $x_cap2] {
    rect m6 [expr {$x - 6.8}] [expr {$y_cap + 6.0}] [expr {$x - 5.16}] [expr {$y_riser + 0.82}]
    rect m6 [expr {$x - 8.82}] [expr {$y_riser - 0.82}] [expr {$x - 5.16}] [expr {$y_riser + 0.82}]
    via via4 [expr {$x - 8.0}] $y_riser 0.35
    via via5 [expr {$x - 8.0}] $y_riser 0.35
}

# Place the load resistors as D RP1 RP2 RP2 RP1 D from the top, vdd and source ends on
# the left and the series links on the right
puts "plevo_cmfb: placing the resistors"
foreach dy {5 3 1 -1 -3 -5} {
    place $rp_cell $x_rp [expr {$y_rp + $dy}] 90
}
ring psd psc 0 [expr {$y_rp - 6.5}] [expr {$x_rp + 20.76}] [expr {$y_rp + 6.5}]
set x_rpl [expr {$x_rp - 19.49}]
set x_rpr [expr {$x_rp + 19.49}]

# Place the sense resistors as D RS1 RS2 RS2 RS1 D from the top, output and vsense ends
# on the left and the series links on the right. The 1.5 um pitch keeps the EXTBlock
# added to each strip after Magic 0.6 um from the next.
foreach dy {3.75 2.25 0.75 -0.75 -2.25 -3.75} {
    place $rs_cell $x_rs [expr {$y_rs + $dy}] 90
}
ring psd psc [expr {$x_rs - 18.51}] [expr {$y_rs - 5.0}] [expr {$x_rs + 18.51}] [expr {$y_rs + 5.0}]
set x_rsl [expr {$x_rs - 17.24}]
set x_rsr [expr {$x_rs + 17.24}]

# widen the sense strips' end pads to the Metal2 minimum area
foreach dy {3.75 2.25 0.75 -0.75 -2.25 -3.75} {
    foreach x [list $x_rsl $x_rsr] {
        rect m2 [expr {$x - 0.25}] [expr {$y_rs + $dy - 0.2}] [expr {$x + 0.25}] [expr {$y_rs + $dy + 0.2}]
    }
}

# tie the dummy strips to their rings
foreach y [list [expr {$y_rp + 5}] [expr {$y_rp - 5}]] {
    rect m1 0.15 [expr {$y - 0.2}] [expr {$x_rpl + 0.1}] [expr {$y + 0.2}]
    rect m1 [expr {$x_rpr - 0.1}] [expr {$y - 0.2}] [expr {$x_rp + 20.61}] [expr {$y + 0.2}]
}
foreach y [list [expr {$y_rs + 3.75}] [expr {$y_rs - 3.75}]] {
    rect m1 [expr {$x_rs - 18.36}] [expr {$y - 0.2}] [expr {$x_rsl + 0.1}] [expr {$y + 0.2}]
    rect m1 [expr {$x_rsr - 0.1}] [expr {$y - 0.2}] [expr {$x_rs + 18.36}] [expr {$y + 0.2}]
}

# link each pair of strips: the outer one on Metal3, the inner one on Metal2
rect m3 [expr {$x_rpr - 0.2}] [expr {$y_rp - 3.2}] [expr {$x_rpr + 0.2}] [expr {$y_rp + 3.2}]
via via2 $x_rpr [expr {$y_rp + 3}]
via via2 $x_rpr [expr {$y_rp - 3}]
rect m2 [expr {$x_rpr - 0.15}] [expr {$y_rp - 1.2}] [expr {$x_rpr + 0.15}] [expr {$y_rp + 1.2}]
rect m3 [expr {$x_rsr - 0.2}] [expr {$y_rs - 2.45}] [expr {$x_rsr + 0.2}] [expr {$y_rs + 2.45}]
via via2 $x_rsr [expr {$y_rs + 2.25}]
via via2 $x_rsr [expr {$y_rs - 2.25}]
rect m2 [expr {$x_rsr - 0.15}] [expr {$y_rs - 0.95}] [expr {$x_rsr + 0.15}] [expr {$y_rs + 0.95}]

# join the rings to the pair's ring
rect m1 22.3 17.5 22.9 [expr {$y_rp - 6.3}]
rect m1 [expr {$x_nring - 0.4}] 17.5 [expr {$x_nring + 0.2}] [expr {$y_rp - 6.3}]
rect m1 [expr {$x_rp + 20.6}] [expr {$y_rs - 3.0}] [expr {$x_rs - 18.4}] [expr {$y_rs - 2.4}]

# Wire vdd to the rail, the load resistors and the loads' n-well ring
puts "plevo_cmfb: wiring"
rect m3 0 [expr {$height - 1.4}] $width $height
rect m3 0.62 [expr {$y_load + 5.85}] 1.02 $height
stack 0.82 [expr {$y_load + 6.05}] {via1 via2}
foreach dy {3 1} {
    set y [expr {$y_rp + $dy}]
    rect m2 0.57 [expr {$y - 0.2}] [expr {$x_rpl + 0.18}] [expr {$y + 0.2}]
    via via2 0.82 $y
}

# run sp1 down on Metal3 and sp2 on Metal4, past the sp1 strap
set y_r5 [expr {$y_rp - 3}]
rect m2 [expr {$x_rpl - 0.18}] [expr {$y_r5 - 0.2}] 2.25 [expr {$y_r5 + 0.2}]
via via2 2.0 $y_r5
rect m3 1.8 [expr {$y_sp1 - 0.2}] 2.2 [expr {$y_r5 + 0.2}]
set y_r4 [expr {$y_rp - 1}]
rect m2 [expr {$x_rpl - 0.18}] [expr {$y_r4 - 0.2}] 3.45 [expr {$y_r4 + 0.2}]
stack 3.2 $y_r4 {via2 via3}
rect m4 3.0 [expr {$y_sp2 - 0.2}] 3.4 [expr {$y_r4 + 0.2}]
via via3 3.2 $y_sp2

# run nb along the bottom into the tail's lower gate bar
rect m2 0 [expr {$y_tail - 7.865}] [expr {$x_tail - 2.76}] [expr {$y_tail - 7.575}]

# run vcmref below the loads to the MN2 gates
set y_vcm 3.5
rect m3 0 [expr {$y_vcm - 0.2}] [expr {$x_pair - 1.57}] [expr {$y_vcm + 0.2}]
rect m3 [expr {$x_pair - 1.97}] [expr {$y_vcm - 0.2}] [expr {$x_pair - 1.57}] $y_gbot

# draw the vss rail and tie the pair's ring to it
rect m3 0 0 $width 1.4
foreach x {23.5 27.0 31.0 35.0} {
    stack $x 0.8 {via1 via2}
}

# run vsense from the sense resistors to the capacitors' bottom plates and the MN1 gates
set y_r4s [expr {$y_rs - 0.75}]
set y_r5s [expr {$y_rs - 2.25}]
rect m2 [expr {$x_rsl - 0.15}] [expr {$y_r5s - 0.2}] [expr {$x_rsl + 0.15}] [expr {$y_r4s + 0.2}]
via via2 $x_rsl [expr {$y_rs - 1.5}]
set y_vs 20.3
rect m3 [expr {$x_rsl - 0.2}] 16.5 [expr {$x_rsl + 0.2}] [expr {$y_rs - 1.3}]
stack $x_rsl 16.7 {via3 via4}
rect m3 [expr {$x_pair - 0.2}] [expr {$y_vs - 0.2}] [expr {$x_rsl + 0.2}] [expr {$y_vs + 0.2}]
rect m3 [expr {$x_pair - 0.2}] [expr {$y_gtop - 0.25}] [expr {$x_pair + 0.2}] [expr {$y_vs + 0.2}]

# run outp and outn from the top edge to the sense resistors and on to the capacitor risers
set x_outp 44.3
set x_outn 45.8
set y_r2s [expr {$y_rs + 2.25}]
set y_r3s [expr {$y_rs + 0.75}]
rect m2 [expr {$x_rsl - 0.18}] [expr {$y_r2s - 0.2}] [expr {$x_outp + 0.25}] [expr {$y_r2s + 0.2}]
stack $x_outp $y_r2s {via2 via3}
rect m2 [expr {$x_rsl - 0.18}] [expr {$y_r3s - 0.2}] [expr {$x_outn + 0.25}] [expr {$y_r3s + 0.2}]
stack $x_outn $y_r3s {via2 via3}
rect m4 [expr {$x_outp - 0.2}] [expr {$y_riser - 0.3}] [expr {$x_outp + 0.2}] $height
rect m4 [expr {$x_outn - 0.2}] [expr {$y_riser - 0.3}] [expr {$x_outn + 0.2}] $height
rect m4 [expr {$x_cap1 - 8.3}] [expr {$y_riser - 0.3}] [expr {$x_outp + 0.2}] [expr {$y_riser + 0.3}]
rect m4 [expr {$x_outn - 0.2}] [expr {$y_riser - 0.3}] [expr {$x_cap2 - 7.7}] [expr {$y_riser + 0.3}]

# Label the ports, in the schematic's order
puts "plevo_cmfb: labelling ports and writing GDS"
pin outp 1 m4 $x_outp [expr {$height - 0.3}]
pin outn 2 m4 $x_outn [expr {$height - 0.3}]
pin vcmref 3 m3 0.3 $y_vcm
pin cmc 4 m3 0.3 $y_cmc
pin nb 5 m2 0.3 [expr {$y_tail - 7.72}]
pin vdd 6 m3 [expr {$width / 2}] [expr {$height - 0.7}]
pin vss 7 m3 [expr {$width / 2}] 0.7

select top cell
puts "plevo_cmfb bbox: [box values]"
gds write plevo_cmfb
quit -noprompt
