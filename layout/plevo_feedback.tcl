# plevo_feedback layout: feedback network, range switches, rsel buffer and input clamp

drc off
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
cellname create plevo_feedback
load plevo_feedback
units microns
source [file join [file dirname [info script]] procs.tcl]

# paint one small via (or a stack of them) centred on x, y
proc via {layers x y {hx 0.2} {hy 0.2}} {
    foreach layer $layers {
        rect $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    }
}

# a tap ring, 0.3 um wide, on the 10 nm grid so that its contacts fit

# Via pad on the outer edge of a guard ring's vertical side at xring: Metal1 out from the ring, vias
# up to Metal3, between y1 and y2
proc ringpad {xring dir y1 y2} {
    rect m1 [expr {$xring - $dir * 0.08}] $y1 [expr {$xring + $dir * 0.58}] $y2
    rect via1 [expr {$xring + $dir * 0.12}] $y1 [expr {$xring + $dir * 0.58}] $y2
    rect via2 [expr {$xring + $dir * 0.12}] $y1 [expr {$xring + $dir * 0.58}] $y2
}

# Via2 from a MOS's S/D stripes (Metal2, 0.2 um wide) to a Metal3 strap between y1 and y2: the stripes
# from x0 at the given pitch, every other one from the first (start 0) or the second (start 1). The vias
# stop 0.06 um short of the strap's and the stripe's ends (V2.c1, M3.c1).
proc stripevias {x0 pitch stripes start y1 y2} {
    set a [expr {min($y1, $y2) + 0.06}]
    set b [expr {max($y1, $y2) - 0.06}]
    for {set k $start} {$k < $stripes} {incr k 2} {
        set x [expr {$x0 + $k * $pitch}]
        rect via2 [expr {$x - 0.1}] $a [expr {$x + 0.1}] $b
    }
}

# Metal2 from a gate band at y1 to y2; the band is a row of 0.23 um pads, one on each gate, so a riser
# over a two-finger centre covers both pads around it (M2.b)
proc gaterise {x y1 y2 nf} {
    if {$nf > 1} {set h 0.53} else {set h 0.2}
    rect m2 [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# place a row of resistor strips in one tap ring, the end strips tied to the ring as dummies, and
# return the strips' x
proc strip_row {cell x0 pitch count y0 ends margin ring_y half} {
    set xs {}
    for {set k 0} {$k < $count} {incr k} {
        lappend xs [expr {$x0 + $pitch * $k}]
        place $cell [lindex $xs end] $y0
    }
    set x_last [lindex $xs end]
    set yt [expr {$y0 + $ends}]
    set yb [expr {$y0 - $ends}]
    ring psd psc [expr {$x0 - $margin}] [expr {$yb - $ring_y}] [expr {$x_last + $margin}] [expr {$yt + $ring_y}]
    foreach y [list $yt $yb] {
        rect m1 [expr {$x0 - $margin}] [expr {$y - 0.145}] [expr {$x0 + $half}] [expr {$y + 0.145}]
        rect m1 [expr {$x_last - $half}] [expr {$y - 0.145}] [expr {$x_last + $margin}] [expr {$y + 0.145}]
    }
    return $xs
}

# MOS generator geometry (device centre at 0), for finger width w and pitch l + 0.38: S/D stripes
# (Metal2) within +-(0.45 w - 0.02), gate bands (Metal2, 0.29 um) at +-(w/2 + 0.22), guard ring contact
# 0.51 um out from the outer stripes and its Metal1 to w/2 + 0.67. rppd: end contacts (Metal1 and
# Metal2) at +-(l/2 + 0.24); 1 um wide at a 2 um pitch and 2 um wide at a 3 um pitch keep the EXTBlock
# that gds_fix.py adds at least 0.31 um apart (EXTB.b). cap_cmim: Metal5 plate +-(w/2 + 0.6), TopMetal1
# plate +-(w/2 - 0.2).
proc halfstripe {w} {
    return [expr {0.45 * $w - 0.02}]
}
proc band {w} {
    return [expr {$w / 2.0 + 0.22}]
}

# The devices, sized as in the schematic. The generator's w is one finger's. The range switches are
# per side, so that a fault can change one of them.
set mos {m 1 guard 1 topc 1 botc 1 conn_gates 1 viagate 100 viasrc 90 viadrn 90 full_metal 1 doports 0}
set w_mps(1) 10.0
set w_mps(-1) 10.0
set w_mns 5.0
set nf_mps 8
foreach s {1 -1} {
    set mps_cell($s) [magic::gencell_makecell sg13g2::sg13_hv_pmos w $w_mps($s) l 0.45 nf $nf_mps {*}$mos]
}
set mns_cell [magic::gencell_makecell sg13g2::sg13_hv_nmos w $w_mns l 0.45 nf 1 {*}$mos]
set mp1_cell [magic::gencell_makecell sg13g2::sg13_hv_pmos w 8 l 0.45 nf 1 {*}$mos]
set mn1_cell [magic::gencell_makecell sg13g2::sg13_hv_nmos w 4 l 0.45 nf 1 {*}$mos]
set mp2_cell [magic::gencell_makecell sg13g2::sg13_hv_pmos w 6 l 0.45 nf 4 {*}$mos]
set mn2_cell [magic::gencell_makecell sg13g2::sg13_hv_nmos w 6 l 0.45 nf 2 {*}$mos]
# Rf: four segments a side of 1 x 24.05 um, Rlo: two segments a side of 2 x 9.53 um (the schematic's
# RF1A..RF1D and RLO1A, RLO1B). Resistors: 'bar 0' (CntB.h1), no ring of their own.
set l_rf 24.05
set l_rlo 9.53
set rf_cell  [magic::gencell_makecell sg13g2::rppd w 1 l $l_rf bar 0 guard 0 doports 0]
set rlo_cell [magic::gencell_makecell sg13g2::rppd w 2 l $l_rlo bar 0 guard 0 doports 0]
# Cf: no guard ring, so it stays a cap_cmim
set cf_cell  [magic::gencell_makecell sg13g2::cap_cmim w 28.2 l 28.2 doports 0]
load plevo_feedback

# Floorplan. The signal runs left to right: inp and inn at the left end, outp and outn at the right.
# Side 1 (inn, outp, s = 1) lies above the axis y = 42 and side 2 (inp, outn, s = -1) mirrors it below,
# except the clamp pair and the two interleaved resistor arrays, which are shared. vss runs along the
# bottom edge and vdd along the top, the rsel buffer under vdd at the right, away from the input nets.
set L 250.0            ;# cell length
set H 84.0             ;# cell height
set y0 42.0            ;# axis
set x_q 12.0           ;# QC1, with QC2 6.7 um to its right (the npn cells abut on their pSD rings)
set x_m 28.0           ;# range switch PMOS, each in its own n-well on its own input
set x_n 36.5           ;# small range switch NMOS
set x_sp 40.0          ;# vss spine (Metal4) for the left end
set d_in 19.0          ;# input straps (Metal3, 2 um) at y0 +- d_in
set d_sw 27.0          ;# switch centres at y0 +- d_sw
set d_low 27.8         ;# low1, low2 lines (Metal3, 0.8 um) at y0 +- d_low
set d_hi 34.3          ;# high_range gate lines (Metal3, 0.6 um)
set d_lo 35.9          ;# low_range gate lines
set x_rf 60.0          ;# Rf array, ten strips from here at a 2 um pitch
set x_cf 100.0         ;# Cf1 above the axis, Cf2 below, centres at y0 +- 16
set x_rlo 127.0        ;# Rlo array, six strips from here at a 3 um pitch
set x_jog 149.0        ;# the output lines step out to y0 +- 8 here
set x_hi 160.0         ;# high_range drop from the top gate line to the bottom one (Metal2)
set x_lo 163.0         ;# low_range drop
set x_b1 172.0         ;# MP1 over MN1
set x_b2 182.0         ;# MP2 over MN2
set y_bp 71.5          ;# buffer PMOS row
set y_bn 60.0          ;# buffer NMOS row

proc sy {s d} {
    global y0
    return [expr {$y0 + $s * $d}]
}

# rails (Metal3) along the long edges
rect m3 0 0 $L 2.5
rect m3 0 [expr {$H - 2.5}] $L $H

# vss spine for the left end: Metal4 from the vss rail
rect m4 [expr {$x_sp - 0.5}] 0.5 [expr {$x_sp + 0.5}] [sy 1 [expr {$d_sw + 1.5}]]
via via3 $x_sp 1.25 0.4 0.5

# ---------------------------------------------------------------------------------------------
# Input clamp: QC1 (collector and base on inn, emitter on inp) and QC2 (the other way round), between
# the two input straps, in one substrate ring tied to vss
puts "plevo_feedback: clamps"
set x_q2 [expr {$x_q + 6.7}]
place npn13G2 $x_q $y0
place npn13G2 $x_q2 $y0
foreach x [list $x_q $x_q2] {
    # join base and collector on Metal1 beside the emitter
    rect m1 [expr {$x + 0.9}] [expr {$y0 - 1.26}] [expr {$x + 1.3}] [expr {$y0 + 1.25}]
    # emitter up to Metal3
    rect via2 [expr {$x - 0.6}] [expr {$y0 - 0.2}] [expr {$x + 0.6}] [expr {$y0 + 0.2}]
}
# QC1: collector (Metal2) up to inn, emitter (Metal3) down to inp
via via1 $x_q [expr {$y0 + 1.13}] 0.1 0.1
rect m2 [expr {$x_q - 0.15}] [expr {$y0 + 1.03}] [expr {$x_q + 0.15}] [sy 1 $d_in]
via via2 $x_q [sy 1 $d_in]
rect m3 [expr {$x_q - 0.4}] [sy -1 $d_in] [expr {$x_q + 0.4}] [expr {$y0 + 0.2}]
# QC2: base (Metal2) down to inp, emitter (Metal3) up to inn
via via1 $x_q2 [expr {$y0 - 1.14}] 0.1 0.1
rect m2 [expr {$x_q2 - 0.15}] [sy -1 $d_in] [expr {$x_q2 + 0.15}] [expr {$y0 - 1.04}]
via via2 $x_q2 [sy -1 $d_in]
rect m3 [expr {$x_q2 - 0.4}] [expr {$y0 - 0.2}] [expr {$x_q2 + 0.4}] [sy 1 $d_in]
# substrate ring 0.66 um outside the npn cells' pSD, tied to the vss spine on Metal1
set qr2 [expr {$x_q2 + 4.31}]
ring psd psc [expr {$x_q - 4.31}] [expr {$y0 - 4.29}] $qr2 [expr {$y0 + 4.74}]
rect m1 $qr2 [expr {$y0 - 0.2}] [expr {$x_sp + 0.4}] [expr {$y0 + 0.2}]
via {via1 via2 via3} $x_sp $y0 0.4 0.2

# ---------------------------------------------------------------------------------------------
# Range switches, one side each. The PMOS's even stripes are its sources (the input), its odd ones its
# drains (low1 or low2); its n-tap ring is tied to its sources, so the n-well sits on the input. The NMOS
# has its source on the left and drain on the right, and its p-tap ring goes to the vss spine. Straps
# (Metal3): sources toward the axis and the input strap, drains away from it; gates out to the gate lines.
puts "plevo_feedback: range switches"
foreach s {1 -1} in {inn inp} gate_p {high_range high_range} {
    set yc [sy $s $d_sw]
    set w $w_mps($s)
    set hs [expr {min([halfstripe $w], [halfstripe $w_mns])}]
    if {$hs > 1.0} {set g 0.4} else {set g 0.105}
    # strap y ranges: src toward the axis, drn away from it
    set src1 [expr {$yc - $s * $hs}]; set src2 [expr {$yc - $s * $g}]
    set drn1 [expr {$yc + $s * $g}];  set drn2 [expr {$yc + $s * $hs}]
    place $mps_cell($s) $x_m $yc
    place $mns_cell $x_n $yc

    set hp [expr {($nf_mps / 2) * 0.83}]
    set x0 [expr {$x_m - $hp}]
    stripevias $x0 0.83 [expr {$nf_mps + 1}] 0 $src1 $src2
    stripevias $x0 0.83 [expr {$nf_mps + 1}] 1 $drn1 $drn2
    stripevias [expr {$x_n - 0.415}] 0.83 2 0 $src1 $src2
    stripevias [expr {$x_n - 0.415}] 0.83 2 1 $drn1 $drn2

    # n-tap ring to the sources, both sides
    set xr [expr {$hp + 0.51}]
    ringpad [expr {$x_m - $xr}] -1 $src1 $src2
    ringpad [expr {$x_m + $xr}] 1 $src1 $src2

    # source strap, from the input strap across both devices
    rect m3 22.4 $src1 [expr {$x_n - 0.2}] $src2
    rect m3 22.4 [sy $s [expr {$d_in - 1.0}]] 23.4 $src2
    # drain strap, then the low line on to the Rlo array
    rect m3 [expr {$x0 + 0.5}] $drn1 [expr {$x_n + 0.6}] $drn2
    rect m3 [expr {$x_n - 0.2}] [sy $s [expr {$d_low - 0.4}]] [expr {$x_rlo + 6.4}] [sy $s [expr {$d_low + 0.4}]]

    # PMOS gate: its outer band up to its gate line
    set yb [expr {$yc + $s * [band $w]}]
    if {$gate_p eq "high_range"} {set dg $d_hi} else {set dg $d_lo}
    gaterise $x_m $yb [sy $s [expr {$dg + 0.3}]] $nf_mps
    via via2 $x_m [sy $s $dg]
    # NMOS gate: its outer band up to the low_range line
    set yb [expr {$yc + $s * [band $w_mns]}]
    gaterise $x_n $yb [sy $s [expr {$d_lo + 0.3}]] 1
    via via2 $x_n [sy $s $d_lo]

    # NMOS p-tap ring: a pad on its right side, Metal2 to the vss spine
    set xr [expr {$x_n + 0.925}]
    set yp [expr {$yc - $s * 0.2}]
    rect m1 [expr {$xr - 0.08}] [expr {$yp - 0.2}] [expr {$xr + 0.58}] [expr {$yp + 0.2}]
    rect via1 [expr {$xr + 0.12}] [expr {$yp - 0.2}] [expr {$xr + 0.58}] [expr {$yp + 0.2}]
    rect m2 [expr {$xr + 0.12}] [expr {$yp - 0.2}] [expr {$x_sp + 0.4}] [expr {$yp + 0.2}]
    via {via2 via3} $x_sp $yp 0.4 0.2

    # input strap from the pin to the Rf array and the Cf stack
    rect m3 0 [sy $s [expr {$d_in - 1.0}]] 63.0 [sy $s [expr {$d_in + 1.0}]]
}
# ends of the gate lines at the switches
foreach s {1 -1} {
    rect m3 [expr {$x_m - 0.4}] [sy $s [expr {$d_hi - 0.3}]] $x_hi [sy $s [expr {$d_hi + 0.3}]]
    rect m3 [expr {$x_m - 0.4}] [sy $s [expr {$d_lo - 0.3}]] $x_lo [sy $s [expr {$d_lo + 0.3}]]
}

# ---------------------------------------------------------------------------------------------
# Rf array: D A B B A A B B A D from the left, A = RF1 (inn to outp), B = RF2 (inp to outn), so that a
# gradient moves both alike. The strips run along y; A's chain goes A1 top (inn), bottoms A1-A2,
# tops A2-A3, bottoms A3-A4, A4 top (outp), and B's B1 bottom (inp), tops B1-B2, bottoms B2-B3, tops B3-B4,
# B4 bottom (outn). Tops join on Metal1 next door; bottoms jump on Metal3 at three levels.
puts "plevo_feedback: Rf array"
set e_rf [expr {$l_rf / 2.0 + 0.24}]
set yt [expr {$y0 + $e_rf}]
set yb [expr {$y0 - $e_rf}]
set k 0
foreach x [strip_row $rf_cell $x_rf 2.0 10 $y0 $e_rf 2.0 1.735 0.48] {
    set xk($k) $x
    incr k
}
# top joins: B1-B2, A2-A3, B3-B4
foreach {a b} {2 3 4 5 6 7} {
    rect m1 [expr {$xk($a) - 0.48}] [expr {$yt - 0.145}] [expr {$xk($b) + 0.48}] [expr {$yt + 0.145}]
}
# bottom jumpers on Metal3: A1-A2, B2-B3, A3-A4
foreach {a b level} {1 4 28.6 3 6 27.8 5 8 27.0} {
    foreach k [list $a $b] {
        rect m2 [expr {$xk($k) - 0.2}] [expr {$level - 0.2}] [expr {$xk($k) + 0.2}] $yb
        via via2 $xk($k) $level
    }
    rect m3 [expr {$xk($a) - 0.2}] [expr {$level - 0.2}] [expr {$xk($b) + 0.2}] [expr {$level + 0.2}]
}
# A1 top to inn, B1 bottom to inp (Metal2 to the input straps)
rect m2 [expr {$xk(1) - 0.2}] $yt [expr {$xk(1) + 0.2}] [sy 1 $d_in]
via via2 $xk(1) [sy 1 $d_in]
rect m2 [expr {$xk(2) - 0.2}] [sy -1 $d_in] [expr {$xk(2) + 0.2}] $yb
via via2 $xk(2) [sy -1 $d_in]
rect m3 62.0 [sy -1 [expr {$d_in + 1.0}]] 64.4 [sy -1 [expr {$d_in - 1.0}]]
# A4 top to outp, B4 bottom to outn (Metal2 to the output lines at y0 +- 16)
set d_out 16.0
rect m2 [expr {$xk(8) - 0.2}] $yt [expr {$xk(8) + 0.2}] [sy 1 $d_out]
via via2 $xk(8) [sy 1 $d_out]
rect m2 [expr {$xk(7) - 0.2}] [sy -1 $d_out] [expr {$xk(7) + 0.2}] $yb
via via2 $xk(7) [sy -1 $d_out]
# ring to the vss rail (Metal2)
set xv [expr {$x_rf - 1.85}]
via via1 $xv [expr {$yb - 1.585}] 0.15 0.15
rect m2 [expr {$xv - 0.3}] 0.5 [expr {$xv + 0.3}] [expr {$yb - 1.4}]
via via2 $xv 1.25 0.3 0.5

# ---------------------------------------------------------------------------------------------
# Cf1 over Cf2, beside the Rf array. Top plate (TopMetal1) on the input: a 2 um TopMetal1 tab from the
# input strap's end, stacked up from Metal3. Bottom plate (Metal5) on the output: a tab out of its right
# side, stacked down to the output line.
puts "plevo_feedback: Cf"
foreach s {1 -1} {
    set yc [sy $s 16.0]
    place $cf_cell $x_cf $yc
    set yi [sy $s $d_in]
    rect via3 61.0 [expr {$yi - 1.0}] 63.0 [expr {$yi + 1.0}]
    rect via4 61.0 [expr {$yi - 1.0}] 63.0 [expr {$yi + 1.0}]
    rect via5 61.0 [expr {$yi - 1.0}] 63.0 [expr {$yi + 1.0}]
    rect m6 60.4 [expr {$yi - 1.6}] [expr {$x_cf - 13.0}] [expr {$yi + 1.6}]
    set yo [sy $s $d_out]
    rect m5 [expr {$x_cf + 14.0}] [expr {$yo - 1.5}] [expr {$x_cf + 18.5}] [expr {$yo + 1.5}]
    rect via4 [expr {$x_cf + 16.0}] [expr {$yo - 0.5}] [expr {$x_cf + 18.0}] [expr {$yo + 0.5}]
    rect via3 [expr {$x_cf + 16.0}] [expr {$yo - 0.5}] [expr {$x_cf + 18.0}] [expr {$yo + 0.5}]
}

# ---------------------------------------------------------------------------------------------
# Rlo array: D A B B A D, A = RLO1 (low1 to outp), B = RLO2 (low2 to outn). A1 top (low1), bottoms A1-A2
# on Metal3, A2 top (outp); B1 bottom (low2), tops B1-B2 on Metal1, B2 bottom (outn).
puts "plevo_feedback: Rlo array"
set e_lo [expr {$l_rlo / 2.0 + 0.24}]
set ytl [expr {$y0 + $e_lo}]
set ybl [expr {$y0 - $e_lo}]
set k 0
foreach x [strip_row $rlo_cell $x_rlo 3.0 6 $y0 $e_lo 2.5 1.625 0.98] {
    set xl($k) $x
    incr k
}
rect m1 [expr {$xl(2) - 0.98}] [expr {$ytl - 0.145}] [expr {$xl(3) + 0.98}] [expr {$ytl + 0.145}]
set level [expr {$ybl - 2.0}]
foreach k {1 4} {
    rect m2 [expr {$xl($k) - 0.2}] [expr {$level - 0.2}] [expr {$xl($k) + 0.2}] $ybl
    via via2 $xl($k) $level
}
rect m3 [expr {$xl(1) - 0.2}] [expr {$level - 0.2}] [expr {$xl(4) + 0.2}] [expr {$level + 0.2}]
# A1 top to low1, B1 bottom to low2
rect m2 [expr {$xl(1) - 0.2}] $ytl [expr {$xl(1) + 0.2}] [sy 1 $d_low]
via via2 $xl(1) [sy 1 $d_low]
rect m2 [expr {$xl(2) - 0.2}] [sy -1 $d_low] [expr {$xl(2) + 0.2}] $ybl
via via2 $xl(2) [sy -1 $d_low]
# A2 top to outp, B2 bottom to outn
rect m2 [expr {$xl(4) - 0.2}] $ytl [expr {$xl(4) + 0.2}] [sy 1 $d_out]
via via2 $xl(4) [sy 1 $d_out]
rect m2 [expr {$xl(3) - 0.2}] [sy -1 $d_out] [expr {$xl(3) + 0.2}] $ybl
via via2 $xl(3) [sy -1 $d_out]
# ring to the vss rail
set xv [expr {$x_rlo - 2.35}]
via via1 $xv [expr {$ybl - 1.475}] 0.15 0.15
rect m2 [expr {$xv - 0.3}] 0.5 [expr {$xv + 0.3}] [expr {$ybl - 1.3}]
via via2 $xv 1.25 0.3 0.5

# ---------------------------------------------------------------------------------------------
# Output lines (Metal3, 1 um): along y0 +- 16 under their own Cf, then out at y0 +- 8 to the right edge
foreach s {1 -1} {
    rect m3 [expr {$xk(7) - 0.5}] [sy $s 15.5] [expr {$x_jog + 1.0}] [sy $s 16.5]
    rect m3 $x_jog [sy $s 7.5] [expr {$x_jog + 1.0}] [sy $s 16.5]
    rect m3 $x_jog [sy $s 7.5] $L [sy $s 8.5]
}

# ---------------------------------------------------------------------------------------------
# rsel buffer at the top edge, right of the passive arrays: MP1 over MN1 makes low_range from rsel,
# MP2 over MN2 high_range from low_range. Each device has its own guard ring. Straps (Metal3): PMOS
# sources and rings up (vdd), NMOS sources and rings down (vss), drains toward the middle. vdd and vss
# reach the rails on Metal4, over the gate and output lines.
puts "plevo_feedback: rsel buffer"
place $mp1_cell $x_b1 $y_bp
place $mn1_cell $x_b1 $y_bn
place $mp2_cell $x_b2 $y_bp
place $mn2_cell $x_b2 $y_bn
set xd1 [expr {$x_b1 + 0.415 + 1.9}]    ;# low_range: MP1 and MN1 drains
set xd2 [expr {$x_b2 + 1.66 + 1.9}]     ;# high_range: MP2 and MN2 drains
foreach x [list $x_b1 $x_b2] w {8 6} wn {4 6} nf {1 4} nfn {1 2} xd [list $xd1 $xd2] {
    set hp [expr {$nf * 0.415}]
    set hn [expr {$nfn * 0.415}]
    set hs [halfstripe $w]
    set hsn [halfstripe $wn]
    # PMOS: sources (even stripes) up, drains (odd) down
    stripevias [expr {$x - $hp}] 0.83 [expr {$nf + 1}] 0 [expr {$y_bp + 0.4}] [expr {$y_bp + $hs}]
    stripevias [expr {$x - $hp}] 0.83 [expr {$nf + 1}] 1 [expr {$y_bp - $hs}] [expr {$y_bp - 0.4}]
    ringpad [expr {$x - $hp - 0.51}] -1 [expr {$y_bp + 0.4}] [expr {$y_bp + $hs}]
    ringpad [expr {$x + $hp + 0.51}] 1 [expr {$y_bp + 0.4}] [expr {$y_bp + $hs}]
    rect m3 [expr {$x - $hp - 1.09}] [expr {$y_bp + 0.4}] [expr {$x + $hp + 1.09}] [expr {$y_bp + $hs}]
    rect m3 [expr {$x - $hp + 0.73}] [expr {$y_bp - $hs}] [expr {$xd + 0.3}] [expr {$y_bp - 0.4}]
    set xs [expr {$x - $hp - 0.2}]
    rect m4 [expr {$xs - 0.5}] [expr {$y_bp + 0.5}] [expr {$xs + 0.5}] [expr {$H - 0.5}]
    via via3 $xs [expr {$y_bp + 1.2}] 0.4 0.6
    via via3 $xs [expr {$H - 1.25}] 0.4 0.5
    # NMOS: sources (even stripes) down, drains (odd) up
    stripevias [expr {$x - $hn}] 0.83 [expr {$nfn + 1}] 0 [expr {$y_bn - $hsn}] [expr {$y_bn - 0.4}]
    stripevias [expr {$x - $hn}] 0.83 [expr {$nfn + 1}] 1 [expr {$y_bn + 0.4}] [expr {$y_bn + $hsn}]
    ringpad [expr {$x - $hn - 0.51}] -1 [expr {$y_bn - $hsn}] [expr {$y_bn - 0.4}]
    ringpad [expr {$x + $hn + 0.51}] 1 [expr {$y_bn - $hsn}] [expr {$y_bn - 0.4}]
    rect m3 [expr {$x - $hn - 1.09}] [expr {$y_bn - $hsn}] [expr {$x + $hn + 1.09}] [expr {$y_bn - 0.4}]
    rect m3 [expr {$x - $hn + 0.73}] [expr {$y_bn + 0.4}] [expr {$xd + 0.3}] [expr {$y_bn + $hsn}]
    set xs [expr {$x - $hn - 0.2}]
    rect m4 [expr {$xs - 0.5}] 0.5 [expr {$xs + 0.5}] [expr {$y_bn - 0.5}]
    via via3 $xs [expr {$y_bn - 1.0}] 0.4 0.4
    via via3 $xs 1.25 0.4 0.5
}
# rsel: Metal2 from the top edge to MP1's upper gate band, and MP1's lower band to MN1's upper one
rect m2 [expr {$x_b1 - 0.2}] [expr {$y_bp + [band 8]}] [expr {$x_b1 + 0.2}] $H
rect m2 [expr {$x_b1 - 0.2}] [expr {$y_bn + [band 4]}] [expr {$x_b1 + 0.2}] [expr {$y_bp - [band 8]}]
# low_range: MP1 and MN1 drains joined, on to MP2's and MN2's gates and up to the low_range line
rect m3 [expr {$xd1 - 0.3}] [expr {$y_bn + 0.4}] [expr {$xd1 + 0.3}] [expr {$y_bp - 0.4}]
set ym [expr {($y_bn + [band 6] + $y_bp - [band 6]) / 2.0}]
gaterise $x_b2 [expr {$y_bn + [band 6]}] [expr {$y_bp - [band 6]}] 2
via via2 $x_b2 $ym
rect m3 [expr {$xd1 - 0.3}] [expr {$ym - 0.2}] [expr {$x_b2 + 0.2}] [expr {$ym + 0.2}]
set xr 176.5
via via2 $xr $ym
rect m2 [expr {$xr - 0.2}] [expr {$ym - 0.2}] [expr {$xr + 0.2}] [sy 1 [expr {$d_lo + 0.3}]]
via via2 $xr [sy 1 $d_lo]
rect m3 $x_lo [sy 1 [expr {$d_lo - 0.3}]] [expr {$xr + 0.3}] [sy 1 [expr {$d_lo + 0.3}]]
# high_range: MP2 and MN2 drains joined, up to the high_range line
rect m3 [expr {$xd2 - 0.3}] [expr {$y_bn + 0.4}] [expr {$xd2 + 0.3}] [sy 1 [expr {$d_hi + 0.3}]]
rect m3 $x_hi [sy 1 [expr {$d_hi - 0.3}]] [expr {$xd2 + 0.3}] [sy 1 [expr {$d_hi + 0.3}]]
# drops from the top gate lines to the bottom ones (Metal2)
foreach x [list $x_hi $x_lo] d [list $d_hi $d_lo] {
    rect m2 [expr {$x - 0.2}] [sy -1 [expr {$d + 0.3}]] [expr {$x + 0.2}] [sy 1 [expr {$d + 0.3}]]
    via via2 $x [sy 1 $d]
    via via2 $x [sy -1 $d]
}

# ---------------------------------------------------------------------------------------------
# ports, in the schematic's order
puts "plevo_feedback: ports"
pin inp 1 m3 1.0 [sy -1 $d_in]
pin inn 2 m3 1.0 [sy 1 $d_in]
pin outp 3 m3 [expr {$L - 1.0}] [sy 1 8.0]
pin outn 4 m3 [expr {$L - 1.0}] [sy -1 8.0]
pin rsel 5 m2 $x_b1 [expr {$H - 0.5}]
pin vdd 6 m3 [expr {$L / 2.0}] [expr {$H - 1.25}]
pin vss 7 m3 [expr {$L / 2.0}] 1.25

select top cell
puts "plevo_feedback bbox: [box values]"
gds write plevo_feedback.gds
quit -noprompt
