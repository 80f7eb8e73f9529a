# plevo_input_stage layout

drc off
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
cellname create plevo_input_stage
load plevo_input_stage
units microns
source [file join [file dirname [info script]] procs.tcl]

# paint one minimum via
proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# stack Metal1 to Metal3
proc stack {x y} {
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m2 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    via via1 $x $y
    via via2 $x $y
}

# Build the devices. The generator's w is one finger's width. S/D vias at 80 % keep the
# S/D Metal2 clear of the gate bars (M2.b). The 0.3 um pull-downs leave their gates
# unjoined, because joined gate bars run past the ends into M1.b of the S/D contacts.
puts "plevo_input_stage: building devices"
set mos {m 1 guard 0 topc 1 botc 1 conn_gates 1 viagate 100 viasrc 80 viadrn 80 full_metal 1 doports 0}
set tail_cell  [magic::gencell_makecell sg13g2::sg13_hv_nmos w 20 l 2 nf 4 {*}$mos]
set bleed_cell [magic::gencell_makecell sg13g2::sg13_hv_nmos w 8 l 5 nf 1 {*}$mos]
set weak_cell  [magic::gencell_makecell sg13g2::sg13_hv_nmos w 0.3 l 100 nf 1 {*}[dict replace $mos conn_gates 0]]
set load_cell  [magic::gencell_makecell sg13g2::sg13_hv_pmos w 11.5 l 1 nf 2 {*}$mos]
set dummy_cell [magic::gencell_makecell sg13g2::sg13_hv_pmos w 11.5 l 1 nf 1 {*}$mos]
set clamp_cell [magic::gencell_makecell sg13g2::sg13_hv_pmos w 10 l 1 nf 16 {*}[dict replace $mos guard 1]]
set res_cell   [magic::gencell_makecell sg13g2::rppd w 1 l 66.9 bar 0 guard 0 doports 0]
load plevo_input_stage

# Generator geometry from each device's centre: MT stripes every 2.38 um, bleed stripes at
# +-2.69 um, load stripes at 0 and +-1.38 um, clamp stripes every 1.38 um out to +-11.04 um and
# its n-tap ring contact at +-11.55 um, gate bars (Metal2) from w/2 + 0.075 to w/2 + 0.365 um,
# pull-down contacts at +-50.19 um and resistor ends at +-33.69 um.

# Set the floorplan, mirrored about x = 0 where the circuit allows
set pitch_x 6.7        ;# npn units abut on their pSD rings
set pitch_y 7.11
set x_c 15.2           ;# c1 and c2 straps (Metal2)
set x_in 16.4          ;# inp and inn straps
set x_clamp 31.0
set y_clamp 10.665
set y_tail -16.5
set x_bleed 9.5
set y_load 35.0
set y_res 47.8
set y_weak 55.0        ;# MW1, with MW2 1.4 um above
set y_climb 52.9       ;# c straps turn to Metal3 here to pass the pull-downs
set x_gate 12.0        ;# en_buf down to the pull-down gates

# Place the npn array, A = Q1 and B = Q2. No dummy units are drawn, because every
# npn13G2 cell brings its own p+ ring, so edge and inner units see the same surroundings.
puts "plevo_input_stage: placing the npn array"
set rows {ABBA BAAB BAAB ABBA}
for {set r 0} {$r < 4} {incr r} {
    set y [expr {$r * $pitch_y}]
    set pattern [lindex $rows $r]

    # swap near and far tracks in the upper half
    if {$r < 2} {set near A} else {set near B}
    foreach side {A B} {
        if {$side eq $near} {
            set c_track($side) [expr {$y + 1.7}]
            set b_track($side) [expr {$y - 2.05}]
        } else {
            set c_track($side) [expr {$y + 2.4}]
            set b_track($side) [expr {$y - 2.75}]
        }
    }
    set c_row($r,A) $c_track(A)
    set c_row($r,B) $c_track(B)

    # run the row tracks to the straps
    rect m3 -10.75 [expr {$y - 0.4}] 10.75 [expr {$y + 0.4}]
    foreach side {A B} s {-1 1} {
        mrect m3 $s [expr {$x_c + 0.3}] $c_track($side) -10.4 [expr {$c_track($side) + 0.4}]
        mrect m3 $s [expr {$x_in + 0.3}] $b_track($side) -10.4 [expr {$b_track($side) + 0.4}]
        via via2 [expr {$s * $x_c}] [expr {$c_track($side) + 0.2}]
        via via2 [expr {$s * $x_in}] [expr {$b_track($side) + 0.2}]
    }
    rect via2 -0.3 [expr {$y - 0.2}] 0.3 [expr {$y + 0.2}]

    for {set c 0} {$c < 4} {incr c} {
        set x [expr {($c - 1.5) * $pitch_x}]
        set side [string index $pattern $c]
        place npn13G2 $x $y

        # connect the emitter
        rect via2 [expr {$x - 0.6}] [expr {$y - 0.2}] [expr {$x + 0.6}] [expr {$y + 0.2}]

        # connect the collector
        via via1 $x [expr {$y + 1.13}]
        rect m2 [expr {$x - 0.15}] [expr {$y + 1.03}] [expr {$x + 0.15}] [expr {$c_track($side) + 0.4}]
        via via2 $x [expr {$c_track($side) + 0.2}]

        # connect the base
        via via1 $x [expr {$y - 1.14}]
        rect m2 [expr {$x - 0.15}] $b_track($side) [expr {$x + 0.15}] [expr {$y - 1.04}]
        via via2 $x [expr {$b_track($side) + 0.2}]
    }
}

# Tie the array's substrate
ring psd psc -14.36 -4.29 14.36 26.07

# Draw the straps
rect m2 -0.5 -5.9 0.5 21.73
rect via2 -0.3 -5.8 0.3 -5.5
rect m3 -0.4 [expr {$y_tail + 1.0}] 0.4 -5.4
foreach s {-1 1} {
    mrect m2 $s [expr {$x_in - 0.3}] -2.8 [expr {$x_in + 0.3}] 19.8
    mrect m2 $s [expr {$x_c - 0.3}] [expr {$y_tail + 0.9}] [expr {$x_c + 0.3}] [expr {$y_climb + 0.2}]
}

# Place the clamps, each in its own n-well tied to vdd. The eight odd stripes are the
# collector side and the nine even ones, the outer two among them, go to vss, which keeps
# the junction on the collector small.
puts "plevo_input_stage: placing the clamps, tail and bleeds"
foreach s {-1 1} side {A B} {
    set xm [expr {$s * $x_clamp}]
    place $clamp_cell $xm $y_clamp

    # extend row 1's collector track to the sources
    set t $c_row(1,$side)
    mrect m3 $s [expr {$x_c + 0.3}] $t [expr {$x_clamp + 9.86}] [expr {$t + 0.4}]
    foreach dx {-9.66 -6.9 -4.14 -1.38 1.38 4.14 6.9 9.66} {
        via via2 [expr {$xm + $dx}] [expr {$t + 0.2}]
    }

    # tie the drains to the array's ring
    mrect m3 $s [expr {$x_clamp + 11.24}] 10.45 14.03 10.85
    foreach dx {-11.04 -8.28 -5.52 -2.76 0 2.76 5.52 8.28 11.04} {
        via via2 [expr {$xm + $dx}] 10.65
    }
    stack [expr {$s * 14.18}] 10.65

    # Join the gate to the base strap. The gate bar is a row of pads, so the join reaches into
    # the first pad to leave no notch (M2.b).
    mrect m2 $s [expr {$x_clamp - 10.34}] [expr {$y_clamp + 5.075}] [expr {$x_in - 0.3}] [expr {$y_clamp + 5.365}]

    # tie the n-well from its ring's outer side to the loads' ring, on Metal3 between the array and the loads
    mrect m1 $s [expr {$x_clamp + 11.47}] [expr {$y_clamp - 1.0}] [expr {$x_clamp + 12.65}] [expr {$y_clamp + 1.0}]
    mrect via1 $s [expr {$x_clamp + 12.15}] [expr {$y_clamp - 1.0}] [expr {$x_clamp + 12.55}] [expr {$y_clamp + 1.0}]
    mrect via2 $s [expr {$x_clamp + 12.15}] [expr {$y_clamp - 1.0}] [expr {$x_clamp + 12.55}] [expr {$y_clamp + 1.0}]
    mrect m3 $s [expr {$x_clamp + 12.05}] [expr {$y_clamp - 1.0}] [expr {$x_clamp + 12.65}] [expr {$y_load - 6.6}]
    mrect m3 $s 9.7 [expr {$y_load - 7.0}] [expr {$x_clamp + 12.65}] [expr {$y_load - 6.6}]
    stack [expr {$s * 9.9}] [expr {$y_load - 6.8}]
}

# Place the tail and the bleeds in one tap ring
place $tail_cell 0 $y_tail
place $bleed_cell [expr {-$x_bleed}] $y_tail
place $bleed_cell $x_bleed $y_tail h
# Make the thick-oxide rings 0.4 um wide, because a 0.3 um ring alone leaves its
# ThickGateOx under TGO.f.
ring hvpsd hvpsc -13.3 [expr {$y_tail - 11.2}] 13.3 [expr {$y_tail + 11.2}] 0.4

# join the tail drains, the inner stripes
rect m3 -2.6 [expr {$y_tail + 1.0}] 2.6 [expr {$y_tail + 1.4}]
foreach x {-2.38 2.38} {
    via via2 $x [expr {$y_tail + 1.2}]
}

# tie the sources to the ring
rect m3 -13.3 [expr {$y_tail - 1.4}] 13.3 [expr {$y_tail - 1.0}]
foreach x [list -4.76 0 4.76 [expr {-$x_bleed + 2.69}] [expr {$x_bleed - 2.69}]] {
    via via2 $x [expr {$y_tail - 1.2}]
}
stack -13.1 [expr {$y_tail - 1.2}]
stack 13.1 [expr {$y_tail - 1.2}]

foreach s {-1 1} {
    # join each bleed's drain to its c strap
    mrect m3 $s [expr {$x_c + 0.3}] [expr {$y_tail + 1.0}] [expr {$x_bleed + 2.59}] [expr {$y_tail + 1.4}]
    via via2 [expr {$s * $x_c}] [expr {$y_tail + 1.2}]
    via via2 [expr {$s * ($x_bleed + 2.69)}] [expr {$y_tail + 1.2}]

    # join the nb gates
    mrect m2 $s [expr {$x_bleed + 0.2}] [expr {$y_tail + 4.1}] [expr {$x_bleed - 0.2}] [expr {$y_tail + 10.365}]
    mrect m2 $s [expr {$x_bleed + 0.2}] [expr {$y_tail + 10.075}] 4.0 [expr {$y_tail + 10.365}]

    # join the ring to the array's
    mrect m1 $s 7.3 [expr {$y_tail + 10.8}] 6.7 -3.99
}

# Place the loads as D MP1 MP2 MP2 MP1 D in one n-well
puts "plevo_input_stage: placing the loads and resistors"
set units {-5.4 1 -1.8 2 1.8 2 5.4 1}
foreach {x side} $units {
    place $load_cell $x $y_load
}
place $dummy_cell -8.3 $y_load
place $dummy_cell 8.3 $y_load
rect nwell -10.72 [expr {$y_load - 7.62}] 10.72 [expr {$y_load + 7.62}]
ring hvnsd hvnsc -10.1 [expr {$y_load - 7.0}] 10.1 [expr {$y_load + 7.0}] 0.4

# join drains (middle stripes) and sources (outer stripes)
set y_c1 [expr {$y_load - 2.0}]
set y_c2 [expr {$y_load - 3.0}]
set y_s1 [expr {$y_load + 2.6}]
set y_s2 [expr {$y_load + 1.6}]
rect m3 [expr {-$x_c - 0.3}] $y_c1 5.6 [expr {$y_c1 + 0.4}]
rect m3 -2.0 $y_c2 [expr {$x_c + 0.3}] [expr {$y_c2 + 0.4}]
rect m3 -33.9 $y_s1 6.98 [expr {$y_s1 + 0.4}]
rect m3 -35.6 $y_s2 3.38 [expr {$y_s2 + 0.4}]
via via2 [expr {-$x_c}] [expr {$y_c1 + 0.2}]
via via2 $x_c [expr {$y_c2 + 0.2}]
foreach {x side} $units {
    if {$side == 1} {set yc $y_c1; set ys $y_s1} else {set yc $y_c2; set ys $y_s2}
    via via2 $x [expr {$yc + 0.2}]
    via via2 [expr {$x - 1.38}] [expr {$ys + 0.2}]
    via via2 [expr {$x + 1.38}] [expr {$ys + 0.2}]
}

# join the cmc gates
rect m2 -6.78 [expr {$y_load + 5.825}] 6.78 [expr {$y_load + 6.115}]

# tie the dummies to the ring
foreach s {-1 1} {
    mrect m1 $s 7.46 [expr {$y_load - 0.2}] 9.75 [expr {$y_load + 0.2}]
    mrect m1 $s 7.86 [expr {$y_load + 6.0}] 8.74 [expr {$y_load + 6.65}]
}

# Place the resistors as D RS1 RS2 D from the top. The 2 um pitch keeps the EXTBlock added
# to each after Magic at least 0.31 um from the next (EXTB.b), which the generator's own
# 1.48 um pitch does not.
foreach dy {3 1 -1 -3} {
    place $res_cell 0 [expr {$y_res + $dy}] 90
}
ring psd psc -34.9 [expr {$y_res - 4.5}] 34.9 [expr {$y_res + 4.5}]
set y_rs1 [expr {$y_res + 1}]
set y_rs2 [expr {$y_res - 1}]

# tie the dummies to the ring
foreach y [list [expr {$y_res + 3}] [expr {$y_res - 3}]] {
    foreach s {-1 1} {
        mrect m1 $s 33.8 [expr {$y - 0.2}] 34.65 [expr {$y + 0.2}]
    }
}

# run s1 and s2 from the left ends
via via2 -33.69 $y_rs1
rect m3 -33.9 $y_s1 -33.5 [expr {$y_rs1 + 0.2}]
rect m2 -35.6 [expr {$y_rs2 - 0.2}] -33.5 [expr {$y_rs2 + 0.2}]
rect m2 -35.6 $y_s2 -35.2 [expr {$y_rs2 + 0.2}]
via via2 -35.4 [expr {$y_s2 + 0.2}]

# run vdd from the right ends
rect m2 33.505 [expr {$y_rs2 - 0.43}] 33.875 [expr {$y_rs1 + 0.43}]
rect m2 33.5 [expr {$y_res - 0.2}] 35.7 [expr {$y_res + 0.2}]
rect m2 35.3 [expr {$y_load + 6.6}] 35.7 [expr {$y_res + 0.2}]
via via2 35.5 [expr {$y_load + 6.8}]
rect m3 9.6 [expr {$y_load + 6.6}] 35.7 [expr {$y_load + 7.0}]
stack 9.9 [expr {$y_load + 6.8}]

# join the ring to the array's
foreach s {-1 1} {
    mrect m2 $s 12.2 25.77 12.8 [expr {$y_res - 4.2}]
    via via1 [expr {$s * 12.5}] 25.92
    via via1 [expr {$s * 12.5}] [expr {$y_res - 4.35}]
}

# Place the weak pull-downs in one tap ring, MW1 draining c1 and MW2 c2
puts "plevo_input_stage: placing the weak pull-downs"
set y_weak2 [expr {$y_weak + 1.4}]
place $weak_cell 0 $y_weak
place $weak_cell 0 $y_weak2
ring hvpsd hvpsc -51.9 [expr {$y_weak - 1.5}] 51.9 [expr {$y_weak2 + 1.5}] 0.4

# Drop en_buf on Metal3 from outside the ring onto each upper gate bar. It comes down beside the
# c2 strap, where no drain run lies on Metal3.
foreach y [list $y_weak $y_weak2] {
    via via2 $x_gate [expr {$y + 0.37}]
}
rect m3 [expr {$x_gate - 0.2}] [expr {$y_weak + 0.17}] [expr {$x_gate + 0.2}] [expr {$y_weak2 + 2.0}]

foreach s {-1 1} y [list $y_weak $y_weak2] {
    # widen the drain and run it to its c strap
    mrect m1 $s 50.9 [expr {$y - 0.105}] 50.04 [expr {$y + 0.105}]
    mrect m2 $s 50.9 [expr {$y - 0.145}] 50.09 [expr {$y + 0.145}]
    via via2 [expr {$s * 50.7}] $y
    mrect m3 $s 50.9 [expr {$y - 0.2}] [expr {$x_c - 0.2}] [expr {$y + 0.2}]
    mrect m3 $s [expr {$x_c - 0.2}] [expr {$y_climb - 0.2}] [expr {$x_c + 0.2}] [expr {$y + 0.2}]
    via via2 [expr {$s * $x_c}] $y_climb

    # tie the source to the ring
    mrect m1 $s -50.04 [expr {$y - 0.105}] -51.55 [expr {$y + 0.105}]
    mrect m2 $s -50.09 [expr {$y - 0.145}] -50.9 [expr {$y + 0.145}]

    # join the ring to the resistors'
    mrect m1 $s 19.7 [expr {$y_res + 4.2}] 20.3 [expr {$y_weak - 1.1}]
}

# Label the ports
puts "plevo_input_stage: labelling ports and writing GDS"
pin inp 1 m2 [expr {-$x_in}] 5.0
pin inn 2 m2 $x_in 5.0
pin c1 3 m2 [expr {-$x_c}] 30.0
pin c2 4 m2 $x_c 30.0
pin tail 5 m2 0 3.5
pin cmc 6 m2 0 [expr {$y_load + 5.97}]
pin nb 7 m2 -5.0 [expr {$y_tail + 10.22}]
pin en_buf 8 m3 $x_gate [expr {$y_weak2 + 1.8}]
pin vdd 9 m1 0 [expr {$y_load + 6.8}]
pin vss 10 m1 0 -4.14

select top cell
gds write plevo_input_stage
quit -noprompt
