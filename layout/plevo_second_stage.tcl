# Op-amp second stage layout

drc off
cellname create plevo_second_stage
load plevo_second_stage
units microns
source [file join [file dirname [info script]] procs.tcl]

# Mirror-symmetric about x = 0, side 1 left and side 2 right, lengths in um. One row holds each side's
# ML, MN and MP, from the centre out, each device in its own guard ring. The rsel buffer, MS and MG stand
# in one column on the centre line, between the vss rail under the row and the vdd rail over it. RZ1,
# CC1, CC2 and RZ2 lie above the vdd rail, each Miller capacitor above its own side. Each source switch
# MSW stands in the free outer corner above its resistor, beside its capacitor. Two Metal4 columns join
# it to its MP's sources (sp) and to the vdd rail.

# Devices, sized as in the schematic. The generator's w is one finger's: MP 16 x 20 um, MSW 10 x 20 um,
# MN 6 x 30 um, ML 24 x 30 um. S/D vias at 90 % leave room for the gate via bands. The small devices take
# S/D vias at 70 %, because at 90 % the S/D Metal2 of a 1 um or 2 um finger comes within 0.21 um of its
# gate band (M2.b). Resistor: 'bar 0' (CntB.h1). Capacitor: no guard ring, so it stays a cap_cmim; the
# generator caps its side at 30 um, which the kit allows up to 75 um (MIM.g), so it is drawn here without
# the generator's check.
set mos {m 1 guard 1 topc 1 botc 1 conn_gates 1 viagate 100 viasrc 90 viadrn 90 full_metal 1 doports 0}
set small [dict replace $mos viasrc 70 viadrn 70]
set mp [magic::gencell_makecell sg13g2::sg13_hv_pmos w 20 l 0.5 nf 16 {*}$mos]
set msw [magic::gencell_makecell sg13g2::sg13_hv_pmos w 20 l 0.45 nf 10 {*}$mos]
set mn [magic::gencell_makecell sg13g2::sg13_hv_nmos w 30 l 1 nf 6 {*}$mos]
set ml [magic::gencell_makecell sg13g2::sg13_hv_nmos w 30 l 1 nf 24 {*}$mos]
set mip [magic::gencell_makecell sg13g2::sg13_hv_pmos w 2 l 0.45 nf 1 {*}$small]
set min [magic::gencell_makecell sg13g2::sg13_hv_nmos w 1 l 0.45 nf 1 {*}$small]
set ms [magic::gencell_makecell sg13g2::sg13_hv_nmos w 4 l 0.45 nf 1 {*}$small]
set mg [magic::gencell_makecell sg13g2::sg13_hv_nmos w 2 l 0.45 nf 1 {*}$small]
set rz [magic::gencell_makecell sg13g2::rppd w 2 l 7.4 bar 0 doports 0]
set cc [magic::gencell_makecell sg13g2::cap_cmim w 51.5 l 51.5 doports 0]
load plevo_second_stage

# Generator geometry (device centre at 0): finger pitch l + 0.38, S/D stripes at +-nf/2 pitches and within
# +-(0.45 w - 0.02) (Metal2), gate via bands at +-(w/2 + 0.22) (Metal2, 0.29 um), guard ring contacts at
# nf/2 pitches + 0.51 (Metal1 0.16 wide); a single finger's stripes at +-0.415 and its ring's Metal1
# inside +-1.005. rppd ends (Metal2) at y = +-3.94, its ring contact at y = +-4.69.
set pp 0.88; set hp 7.04       ;# MP finger pitch, half the span of its stripes
set psw 0.83; set hsw 4.15     ;# MSW
set pn 1.38; set hn 4.14       ;# MN
set hl 16.56                   ;# ML
set xl 22.83                   ;# ML centres at -+xl, the NMOS at y = yn
set xn 46.87                   ;# MN centres at -+xn
set xp 62.14                   ;# MP centres at -+xp, at y = yp, a stripe under each RZ
set yn 7.5
set yp 12.0
set xr 59.5; set yr 39.0       ;# RZ centres
set xsw 65.0; set ysw 57.0     ;# MSW centres, n-well inside +-5.43 by +-11.36
set xc 29.0; set yc 61.0       ;# CC centres (Metal5 plate +-26.35, MIM +-25.75, TopMetal1 +-25.55)
set xe 71.0                    ;# cell edge
set rnp [expr {$hp + 0.51}]    ;# guard ring contact from the device centre
set rnsw [expr {$hsw + 0.51}]
set rnn [expr {$hn + 0.51}]
set rnl [expr {$hl + 0.51}]
set band_a [expr {$yn - 15.22}] ;# ML lower gate band, NMOS finger 30 um
set band_b [expr {$yn + 15.22}] ;# MN upper gate band
set band_c [expr {$yp + 10.22}] ;# MP upper gate band, PMOS finger 20 um
set band_pd [expr {$ysw - 10.22}] ;# MSW lower gate band

place $ml [expr {-$xl}] $yn
place $ml $xl $yn h
place $mn [expr {-$xn}] $yn
place $mn $xn $yn h
place $mp [expr {-$xp}] $yp
place $mp $xp $yp h
place $msw [expr {-$xsw}] $ysw
place $msw $xsw $ysw h
place $rz [expr {-$xr}] $yr
place $rz $xr $yr h
place $cc [expr {-$xc}] $yc
place $cc $xc $yc h

# Via pads on the outer edge of a guard ring's vertical side: Metal1 out from the ring, vias up to Metal3
proc ringpad {xring dir y1 y2} {
    set a [expr {$xring - $dir * 0.08}]
    set b [expr {$xring + $dir * 0.58}]
    rect m1 [expr {min($a, $b)}] $y1 [expr {max($a, $b)}] $y2
    set a [expr {$xring + $dir * 0.12}]
    rect via1 [expr {min($a, $b)}] $y1 [expr {max($a, $b)}] $y2
    rect via2 [expr {min($a, $b)}] $y1 [expr {max($a, $b)}] $y2
}

# Via2 on every S/D stripe from the first at x0: even stripes (sources) between ys1 and ys2, odd stripes
# (drains, the output) between yd1 and yd2
proc strapvias {x0 pitch fingers ys1 ys2 yd1 yd2} {
    for {set k 0} {$k <= $fingers} {incr k} {
        set x [expr {$x0 + $k * $pitch}]
        if {$k % 2 == 0} {
            rect via2 [expr {$x - 0.1}] $ys1 [expr {$x + 0.1}] $ys2
        } else {
            rect via2 [expr {$x - 0.1}] $yd1 [expr {$x + 0.1}] $yd2
        }
    }
}

# Metal3 plate edges. out turns down from the NMOS drains to the MP drains in the gap between MN's outer
# ring pads (vss) and MP's inner ones (vdd).
set y_nsrc [expr {$yn - 13.15}]
set y_ndrn [expr {$yn + 13.15}]
set x_vss [expr {$xn + $rnn + 0.58}]
set x_turn1 [expr {$x_vss + 0.25}]
set x_turn2 [expr {$xp - $rnp - 0.58 - 0.25}]
set x_nbvia [expr {$xn - $rnn - 0.52}]

# Metal4 column edges by MSW. sp keeps 0.3 um from the resistor's vss line, and vdd stops 0.4 um inside
# the cell's edge.
set x_sp1 [expr {$xr + 1.9}]
set x_sp2 65.0
set x_vdd1 65.5
set x_vdd2 [expr {$xe - 0.4}]

foreach s {-1 1} {
    set cl [expr {$s * $xl}]
    set cn [expr {$s * $xn}]
    set cp [expr {$s * $xp}]
    set csw [expr {$s * $xsw}]

    # strap the NMOS sources down and drains up, the MP sources up and drains down
    strapvias [expr {$cl - $hl}] $pn 24 [expr {$yn - 13.05}] [expr {$yn - 0.4}] [expr {$yn + 0.4}] [expr {$yn + 13.05}]
    strapvias [expr {$cn - $hn}] $pn 6 [expr {$yn - 13.05}] [expr {$yn - 0.4}] [expr {$yn + 0.4}] [expr {$yn + 13.05}]
    strapvias [expr {$cp - $hp}] $pp 16 [expr {$yp + 0.4}] [expr {$yp + 8.7}] [expr {$yp - 8.7}] [expr {$yp - 0.4}]
    strapvias [expr {$csw - $hsw}] $psw 10 [expr {$ysw + 0.4}] [expr {$ysw + 8.7}] [expr {$ysw - 8.7}] [expr {$ysw - 0.4}]

    # out: one plate over the NMOS drains, turning down to the MP drains and out to the cell's edge
    mrect m3 $s 5.9 [expr {$yn + 0.3}] $x_turn2 $y_ndrn
    mrect m3 $s $x_turn1 [expr {$yp - 8.8}] $xe [expr {$yp - 0.3}]

    # vss: ML and MN sources and p-tap rings, down to the vss rail
    mrect m3 $s [expr {$xl - $rnl - 0.58}] $y_nsrc $x_vss [expr {$yn - 0.3}]
    mrect m3 $s 6.0 -8.6 $x_vss $y_nsrc
    foreach c [list $cl $cn] r [list $rnl $rnn] {
        ringpad [expr {$c - $r}] -1 $y_nsrc [expr {$yn - 0.3}]
        ringpad [expr {$c + $r}] 1 $y_nsrc [expr {$yn - 0.3}]
    }

    # sp: a plate over the MP sources and one over the MSW drains, joined by a Metal4 column
    mrect m3 $s [expr {$xp - $hp - 0.2}] [expr {$yp + 0.3}] [expr {$xp + $hp + 0.2}] [expr {$yp + 8.8}]
    mrect m3 $s [expr {$xsw - $hsw - 0.3}] [expr {$ysw - 8.8}] [expr {$xsw + $hsw + 0.3}] [expr {$ysw - 0.3}]
    mrect m4 $s $x_sp1 [expr {$yp + 0.3}] $x_sp2 [expr {$ysw - 0.3}]
    mrect via3 $s [expr {$x_sp1 + 0.2}] [expr {$yp + 0.5}] [expr {$x_sp2 - 0.2}] [expr {$yp + 8.6}]
    mrect via3 $s [expr {$x_sp1 + 0.2}] [expr {$ysw - 8.6}] [expr {$x_sp2 - 0.2}] [expr {$ysw - 0.5}]

    # vdd: MSW sources and n-tap ring, down a Metal4 column beside sp to the vdd rail
    mrect m3 $s [expr {$xsw - $rnsw - 0.58}] [expr {$ysw + 0.3}] [expr {$xsw + $rnsw + 0.58}] [expr {$ysw + 8.8}]
    ringpad [expr {$csw - $rnsw}] -1 [expr {$ysw + 0.3}] [expr {$ysw + 8.8}]
    ringpad [expr {$csw + $rnsw}] 1 [expr {$ysw + 0.3}] [expr {$ysw + 8.8}]
    mrect m4 $s $x_vdd1 28.0 $x_vdd2 [expr {$ysw + 8.8}]
    mrect via3 $s [expr {$x_vdd1 + 0.2}] 28.2 [expr {$x_vdd2 - 0.2}] 29.8
    mrect via3 $s [expr {$x_vdd1 + 0.2}] [expr {$ysw + 0.5}] [expr {$xsw + $rnsw + 0.48}] [expr {$ysw + 8.6}]

    # Tie MP's n-tap ring to the vdd rail from the tops of its sides, above the sp plate. Its sources
    # are on sp, so the ring needs a path of its own.
    ringpad [expr {$cp - $rnp}] -1 [expr {$yp + 9.1}] [expr {$yp + 10.2}]
    ringpad [expr {$cp + $rnp}] 1 [expr {$yp + 9.1}] [expr {$yp + 10.2}]
    foreach x [list [expr {$xp - $rnp - 0.3}] [expr {$xp + $rnp + 0.3}]] {
        mrect m3 $s [expr {$x - 0.4}] [expr {$yp + 9.0}] [expr {$x + 0.4}] 28.0
    }

    # out up to the MIM top plate: Metal3 -> Metal4 -> Metal5 -> TopMetal1, then TopMetal1 into the plate
    set xo [expr {$s * $xc}]
    rect via3 [expr {$xo - 2.5}] 10.0 [expr {$xo + 2.5}] 13.4
    rect via4 [expr {$xo - 2.5}] 10.0 [expr {$xo + 2.5}] 13.4
    rect via5 [expr {$xo - 2.5}] 10.0 [expr {$xo + 2.5}] 13.4
    rect m6 [expr {$xo - 3.0}] 9.7 [expr {$xo + 3.0}] [expr {$yc - 25.0}]

    # z: the resistor's upper end stacked to Metal5, then Metal5 into the capacitor's bottom plate
    set xz [expr {$s * $xr}]
    foreach v {via2 via3 via4} {
        rect $v [expr {$xz - 0.9}] [expr {$yr + 3.77}] [expr {$xz + 0.9}] [expr {$yr + 4.11}]
    }
    mrect m5 $s [expr {$xr + 0.9}] [expr {$yr + 3.5}] [expr {$xc + 26.35 - 1.0}] [expr {$yr + 4.4}]

    # Run c on Metal2 from the resistor's lower end straight down onto the MP upper gate band. RZ sits
    # over an S/D stripe, so the landing spans the two gate pads beside it and leaves no notch (M2.b).
    rect m2 [expr {$xz - 0.4}] $band_c [expr {$xz + 0.4}] [expr {$yr - 3.8}]
    rect m2 [expr {$xz - 0.58}] [expr {$band_c - 0.145}] [expr {$xz + 0.58}] [expr {$band_c + 0.145}]

    # vss to the resistor's p-tap ring: pads under its lower side, Metal4 down to the vss rail
    foreach d {-1 1} {
        set a [expr {$xz + $d * 1.0}]
        set b [expr {$xz + $d * 1.6}]
        rect m1 [expr {min($a, $b) - 0.04}] [expr {$yr - 5.3}] [expr {max($a, $b) + 0.04}] [expr {$yr - 4.61}]
        foreach v {via1 via2 via3} {
            rect $v [expr {min($a, $b)}] [expr {$yr - 5.3}] [expr {max($a, $b)}] [expr {$yr - 4.8}]
        }
        rect m4 [expr {min($a, $b)}] -10.6 [expr {max($a, $b)}] [expr {$yr - 4.8}]
        rect via3 [expr {min($a, $b)}] -10.4 [expr {max($a, $b)}] -8.8
    }

    # Run each nlo and nb gate band out past the inner ring side to a via. The band is a row of pads
    # on the gates, so the extension reaches into the first pad to leave no notch (M2.b).
    mrect m2 $s 4.95 [expr {$band_a - 0.145}] [expr {$xl - $hl + 0.7}] [expr {$band_a + 0.145}]
    mrect via2 $s 5.1 [expr {$band_a - 0.1}] 5.3 [expr {$band_a + 0.1}]
    mrect m2 $s [expr {$x_nbvia - 0.25}] [expr {$band_b - 0.145}] [expr {$xn - $hn + 0.7}] [expr {$band_b + 0.145}]
    mrect via2 $s [expr {$x_nbvia - 0.1}] [expr {$band_b - 0.1}] [expr {$x_nbvia + 0.1}] [expr {$band_b + 0.1}]
}

# draw the vss and vdd rails
rect m3 [expr {-$xe}] -10.6 $xe -8.6
rect m3 [expr {-$xe}] 28.0 $xe 30.0

# Run pd on Metal2 along the MSW lower gate bands, under both capacitors, and down the left edge to its
# pin under MP1, where the bias cell is nearest in the macro. The line covers each band whole, which
# leaves no notch (M2.b).
set x_pd [expr {-$xe + 0.25}]
set y_pd -6.0
rect m2 [expr {$x_pd - 0.15}] [expr {$band_pd - 0.145}] [expr {$xsw + $hsw}] [expr {$band_pd + 0.145}]
rect m2 [expr {$x_pd - 0.15}] [expr {$y_pd - 0.3}] [expr {$x_pd + 0.15}] [expr {$band_pd + 0.145}]

# Centre column: the rsel buffer, MS and MG, one above the other. Each device's left stripe is its
# source and its right stripe its drain. Metal3 stubs take the stripes and gate bands to Metal2 lines
# beside the column, the supplies and nb on the left, the range nets on the right.
set x_nb -4.2
set x_sup -3.6
set x_high 2.4
set x_low 3.0
set x_nlo 3.6
set x_rsel 4.2

# bridge the ML gates (nlo) under the column, and the MN gates (nb) over the MLs and the column
rect m3 -5.4 [expr {$band_a - 0.145}] 5.4 [expr {$band_a + 0.145}]
rect m3 [expr {-$x_nbvia - 0.3}] [expr {$band_b - 0.145}] [expr {$x_nbvia + 0.3}] [expr {$band_b + 0.145}]

# paint a Metal3 stub from x1 to x2 with a minimum Via2 at each end
proc stub {y x1 x2} {
    rect via2 [expr {$x1 - 0.1}] [expr {$y - 0.1}] [expr {$x1 + 0.1}] [expr {$y + 0.1}]
    rect via2 [expr {$x2 - 0.1}] [expr {$y - 0.1}] [expr {$x2 + 0.1}] [expr {$y + 0.1}]
    rect m3 [expr {min($x1, $x2) - 0.1}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.1}] [expr {$y + 0.15}]
}

# Place MG, MS, MI2N, MI1N, MI1P and MI2P from the bottom, tie each ring to its source and run the
# stripes and the gate, from the upper (1) or lower (-1) band, to the lines. The S/D Metal2 is widened
# at the via, because a 1 um finger's stripe alone is under the Metal2 area (M2.d).
foreach {cell y w source drain gate band tie} [list \
        $mg -4.9 2 $x_sup $x_nlo $x_high 1 1 \
        $ms 1.12 4 $x_nb $x_nlo $x_low 1 0 \
        $min 6.64 1 $x_sup $x_high $x_low 1 1 \
        $min 10.66 1 $x_sup $x_low $x_rsel 1 1 \
        $mip 15.83 2 $x_sup $x_low $x_rsel -1 1 \
        $mip 21.55 2 $x_sup $x_high $x_low -1 1] {
    place $cell 0 $y
    if {$tie} {
        rect m1 -0.9 [expr {$y - 0.15}] -0.5 [expr {$y + 0.15}]
    }
    foreach x {-0.415 0.415} {
        rect m2 [expr {$x - 0.2}] [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {$y + 0.3}]
    }
    stub $y -0.415 $source
    stub $y 0.415 $drain
    stub [expr {$y + $band * ($w / 2.0 + 0.22)}] 0 $gate
}
# tie MS's ring to vss through MG's
rect m1 -0.15 -3.3 0.15 -1.5

# draw the lines, and tie the supply line to both rails
rect m2 [expr {$x_nb - 0.1}] -10.6 [expr {$x_nb + 0.1}] [expr {$band_b + 0.145}]
rect m2 [expr {$x_sup - 0.1}] -10.6 [expr {$x_sup + 0.1}] 10.81
rect m2 [expr {$x_sup - 0.1}] 15.68 [expr {$x_sup + 0.1}] 30.0
rect m2 [expr {$x_high - 0.1}] -3.83 [expr {$x_high + 0.1}] 21.7
rect m2 [expr {$x_low - 0.1}] 3.19 [expr {$x_low + 0.1}] 20.48
rect m2 [expr {$x_nlo - 0.1}] [expr {$band_a - 0.145}] [expr {$x_nlo + 0.1}] 1.27
rect m2 [expr {$x_rsel - 0.1}] -10.6 [expr {$x_rsel + 0.1}] 14.76
foreach {x y} [list $x_sup -9.6 $x_sup 29.0 $x_nlo $band_a $x_nb $band_b] {
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# ports, in the schematic's order
pin c1 1 m2 [expr {-$xr}] 31.0
pin c2 2 m2 $xr 31.0
pin outp 3 m3 [expr {-$xe + 0.5}] 9.5
pin outn 4 m3 [expr {$xe - 0.5}] 9.5
pin nb 5 m2 $x_nb -10.4
pin rsel 6 m2 $x_rsel -10.4
pin pd 7 m2 $x_pd $y_pd
pin vdd 8 m3 0 29.0
pin vss 9 m3 0 -9.6

select top cell
puts "plevo_second_stage bbox: [box values]"
gds write plevo_second_stage.gds
quit -noprompt
