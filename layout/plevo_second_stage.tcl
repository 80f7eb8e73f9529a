# Op-amp second stage layout

drc off
cellname create plevo_second_stage
load plevo_second_stage
units microns
source [file join [file dirname [info script]] procs.tcl]

# Mirror-symmetric about x = 0, side 1 left and side 2 right, lengths in um. Row A holds MP1, MN1, MN2
# and MP2, each in its own guard ring. Row B holds RZ1, CC1, CC2 and RZ2, each Miller capacitor above its
# own side.

# Devices, sized as in the schematic. The generator's w is one finger's: MP 20 x 10 um, MN 30 x 14.5 um.
# S/D vias at 90 % leave room for the gate via bands. Resistor: 'bar 0' (CntB.h1). Capacitor: no guard
# ring, so it stays a cap_cmim; the generator caps its side at 30 um, which the kit allows up to 75 um
# (MIM.g), so it is drawn here without the generator's check.
set mos {m 1 guard 1 topc 1 botc 1 conn_gates 1 viagate 100 viasrc 90 viadrn 90 full_metal 1 doports 0}
set mp [magic::gencell_makecell sg13g2::sg13_hv_pmos w 10 l 0.5 nf 20 {*}$mos]
set mn [magic::gencell_makecell sg13g2::sg13_hv_nmos w 14.5 l 1 nf 30 {*}$mos]
set rz [magic::gencell_makecell sg13g2::rppd w 2 l 7.4 bar 0 doports 0]
set cc [magic::gencell_makecell sg13g2::cap_cmim w 51.5 l 51.5 doports 0]
load plevo_second_stage

# Generator geometry (device centre at 0): finger pitch l + 0.38, S/D stripes at +-nf/2 pitches, Metal2
# stripes within +-4.48, gate via bands at y = +-5.22 (NMOS +-7.47, Metal2 +-0.145), guard ring contacts at
# nf/2 pitches + 0.51 (Metal1 0.16 wide); rppd ends (Metal2) at y = +-3.94, its ring contact at y = +-4.69.
set pp 0.88; set hp 8.8        ;# PMOS finger pitch, half the span of its stripes
set pn 1.38; set hn 20.7       ;# NMOS
set xn 22.5                    ;# NMOS centres at -+xn
set xp 55.44                   ;# PMOS centres at -+xp
set xr 58.6; set yr 18.0       ;# RZ centres
set xc 29.0; set yc 38.35      ;# CC centres (Metal5 plate +-26.35, MIM +-25.75, TopMetal1 +-25.55)
set rnp [expr {$hp + 0.51}]    ;# guard ring contact from the device centre
set rnn [expr {$hn + 0.51}]

place $mp [expr {-$xp}] 0
place $mp $xp 0 h
place $mn [expr {-$xn}] 0
place $mn $xn 0 h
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

# Via2 on every S/D stripe from the first at x0: even stripes (sources) to the lower strap, odd stripes
# (drains, the output) to the upper one
proc strapvias {x0 pitch fingers} {
    for {set k 0} {$k <= $fingers} {incr k} {
        set x [expr {$x0 + $k * $pitch}]
        if {$k % 2 == 0} {
            rect via2 [expr {$x - 0.1}] -4.2 [expr {$x + 0.1}] -0.4
        } else {
            rect via2 [expr {$x - 0.1}] 0.4 [expr {$x + 0.1}] 4.2
        }
    }
}

foreach s {-1 1} {
    set cp [expr {$s * $xp}]
    set cn [expr {$s * $xn}]

    # drop each device's sources to the lower strap and its drains to the upper one
    strapvias [expr {$cp - $hp}] $pp 20
    strapvias [expr {$cn - $hn}] $pn 30

    # out: one drain strap over the PMOS and the NMOS of this side
    mrect m3 $s [expr {$xp + $hp + 0.1}] 0.3 [expr {$xn - $hn - 0.1}] 4.3
    # vdd: the PMOS source strap, down to the vdd rail, tied to the n-tap ring on both sides
    mrect m3 $s [expr {$xp + $rnp + 0.58}] -7.0 [expr {$xp - $rnp - 0.58}] -0.3
    ringpad [expr {$cp - $rnp}] -1 -4.3 -0.3
    ringpad [expr {$cp + $rnp}] 1 -4.3 -0.3
    # vss: the NMOS p-tap ring on both sides, under the source strap drawn below
    ringpad [expr {$cn - $rnn}] -1 -4.3 -0.3
    ringpad [expr {$cn + $rnn}] 1 -4.3 -0.3

    # out up to the MIM top plate: Metal3 -> Metal4 -> Metal5 -> TopMetal1, then TopMetal1 into the plate
    set xo [expr {$s * $xc}]
    rect via3 [expr {$xo - 2.5}] 0.6 [expr {$xo + 2.5}] 4.0
    rect via4 [expr {$xo - 2.5}] 0.6 [expr {$xo + 2.5}] 4.0
    rect via5 [expr {$xo - 2.5}] 0.6 [expr {$xo + 2.5}] 4.0
    rect m6 [expr {$xo - 3.0}] 0.3 [expr {$xo + 3.0}] [expr {$yc - 25.0}]

    # z: the resistor's upper end stacked to Metal5, then Metal5 into the capacitor's bottom plate
    set xz [expr {$s * $xr}]
    foreach v {via2 via3 via4} {
        rect $v [expr {$xz - 0.9}] [expr {$yr + 3.77}] [expr {$xz + 0.9}] [expr {$yr + 4.11}]
    }
    mrect m5 $s [expr {$xr + 0.9}] [expr {$yr + 3.5}] [expr {$xc + 26.35 - 1.0}] [expr {$yr + 4.4}]

    # c: Metal2 from the resistor's lower end down to the PMOS gate band
    rect m2 [expr {$xz - 0.4}] 5.1 [expr {$xz + 0.4}] [expr {$yr - 3.8}]

    # vss to the resistor's p-tap ring: pads under its lower side, Metal4 down to the vss rail
    foreach d {-1 1} {
        set a [expr {$xz + $d * 1.0}]
        set b [expr {$xz + $d * 1.6}]
        rect m1 [expr {min($a, $b) - 0.04}] [expr {$yr - 5.3}] [expr {max($a, $b) + 0.04}] [expr {$yr - 4.61}]
        foreach v {via1 via2 via3} {
            rect $v [expr {min($a, $b)}] [expr {$yr - 5.3}] [expr {max($a, $b)}] [expr {$yr - 4.8}]
        }
        rect m4 [expr {min($a, $b)}] 8.0 [expr {max($a, $b)}] [expr {$yr - 4.8}]
    }
}

# vss: one source strap over both NMOS, and Metal4 drops from the vss rail to it
rect m3 [expr {-$xn - $rnn - 0.58}] -4.3 [expr {$xn + $rnn + 0.58}] -0.3
rect m4 [expr {-$xr - 1.6}] 8.0 [expr {$xr + 1.6}] 9.5
foreach x {-16 0 16} {
    rect m4 [expr {$x - 1.5}] -4.3 [expr {$x + 1.5}] 9.5
    rect via3 [expr {$x - 1.3}] -4.1 [expr {$x + 1.3}] -0.5
}
# vdd rail
rect m3 [expr {-$xp - $rnp - 0.58}] -8.6 [expr {$xp + $rnp + 0.58}] -7.0
# nb: Metal2 bridge between the two NMOS gate bands
rect m2 [expr {-$xn + $hn - 0.8}] 7.325 [expr {$xn - $hn + 0.8}] 7.615

# ports, in the schematic's order
pin c1 1 m2 [expr {-$xr}] 10.0
pin c2 2 m2 $xr 10.0
pin outp 3 m3 [expr {-$xn - $hn - 2.0}] 2.3
pin outn 4 m3 [expr {$xn + $hn + 2.0}] 2.3
pin nb 5 m2 0 7.47
pin vdd 6 m3 0 -7.8
pin vss 7 m3 -8.0 -2.3

select top cell
puts "plevo_second_stage bbox: [box values]"
gds write plevo_second_stage.gds
quit -noprompt
