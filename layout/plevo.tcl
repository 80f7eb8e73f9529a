# plevo channel macro

drc off
gds readonly true
foreach leaf {plevo_bias plevo_input_stage plevo_second_stage plevo_cmfb plevo_feedback} {
    puts "plevo: reading $leaf"
    gds read $leaf.gds
}
cellname create plevo
load plevo
units microns
source [file join [file dirname [info script]] procs.tcl]
source [file join [file dirname [info script]] macro_procs.tcl]

# Set the floorplan in um. The input stage is turned by 180 degrees, so that its bases face the
# feedback cell's input end and its load gates face the CMFB, which keeps inp, inn and cmc short.
set x_bias -40.57;  set y_bias 12.6
set x_in 0.0;       set y_in 87.0
set x_ss 134.0;     set y_ss 52.0
set x_cmfb 61.69;   set y_cmfb 0.0
set x_fb -60.0;     set y_fb 141.0
set fb_len 250.0;   set fb_h 84.0

# the CMFB's pins and size, in its own coordinates
set cmfb_vcmref 3.5
set cmfb_cmc 10.2
set cmfb_nb 1.48
set cmfb_outp 44.3
set cmfb_outn 45.8
set cmfb_w 79.02
set cmfb_h 33.6

# size the rings, vss inside and vdd outside
set ring_w 3.0
set ring_gap 1.0
set xl -64.0; set xr 218.0; set yb 0.0; set yt 227.0
set xl2 [expr {$xl - $ring_gap - $ring_w}]
set xr2 [expr {$xr + $ring_w + $ring_gap}]
set yb2 [expr {$yb - $ring_gap - $ring_w}]
set yt2 [expr {$yt + $ring_w + $ring_gap}]
set x_left $xl2
set x_right [expr {$xr2 + $ring_w}]
set y_bottom $yb2
set y_top [expr {$yt2 + $ring_w}]

# Place the leaves
puts "plevo: placing the leaves"
place plevo_bias $x_bias $y_bias
place plevo_input_stage $x_in $y_in 180
place plevo_second_stage $x_ss $y_ss
place plevo_feedback $x_fb $y_fb
place plevo_cmfb $x_cmfb $y_cmfb

# Draw the supply rings
puts "plevo: drawing the supply rings"
foreach {x1 y1 x2 y2} [list $xl $yb $xr $yt $xl2 $yb2 $xr2 $yt2] {
    set x3 [expr {$x2 + $ring_w}]
    set y3 [expr {$y2 + $ring_w}]
    rect m4 $x1 $y1 $x3 [expr {$y1 + $ring_w}]
    rect m4 $x1 $y2 $x3 $y3
    rect m4 $x1 $y1 [expr {$x1 + $ring_w}] $y3
    rect m4 $x2 $y1 $x3 $y3
}

# run Metal3 under the vss ring and up into the vdd ring
proc vdd_strap {side a1 a2} {
    global xl xl2 xr xr2 yt yt2 ring_w
    switch $side {
        left {
            rect m3 $xl2 $a1 $xl $a2
            rect via3 [expr {$xl2 + 0.4}] [expr {$a1 + 0.2}] [expr {$xl2 + $ring_w - 0.4}] [expr {$a2 - 0.2}]
        }
        right {
            rect m3 $xr $a1 [expr {$xr2 + $ring_w}] $a2
            rect via3 [expr {$xr2 + 0.4}] [expr {$a1 + 0.2}] [expr {$xr2 + $ring_w - 0.4}] [expr {$a2 - 0.2}]
        }
        top {
            rect m3 $a1 $yt $a2 [expr {$yt2 + $ring_w}]
            rect via3 [expr {$a1 + 0.2}] [expr {$yt2 + 0.4}] [expr {$a2 - 0.2}] [expr {$yt2 + $ring_w - 0.4}]
        }
    }
}

# Strap the feedback cell's rails to the rings
puts "plevo: strapping the supplies"
set fb_right [expr {$x_fb + $fb_len}]
set fb_top [expr {$y_fb + $fb_h}]
rect m3 [expr {$xl2}] [expr {$fb_top - 2.5}] [expr {$xr2 + $ring_w}] $fb_top
vdd_strap left [expr {$fb_top - 2.5}] $fb_top
vdd_strap right [expr {$fb_top - 2.5}] $fb_top
foreach x {-40 0 40 80 150} {
    rect m3 $x $fb_top [expr {$x + 6.0}] $yt
    vdd_strap top $x [expr {$x + 6.0}]
}
rect m3 $xl $y_fb [expr {$xr + $ring_w}] [expr {$y_fb + 2.5}]
rect via3 [expr {$xl + 0.4}] [expr {$y_fb + 0.4}] [expr {$xl + $ring_w - 0.4}] [expr {$y_fb + 2.1}]
rect via3 [expr {$xr + 0.4}] [expr {$y_fb + 0.4}] [expr {$xr + $ring_w - 0.4}] [expr {$y_fb + 2.1}]

# strap the bias and the CMFB
rect via3 [expr {$x_bias - 11.2}] [expr {$yb + 0.2}] [expr {$x_bias + 23.8}] [expr {$yb + 1.0}]
rect via3 [expr {$x_cmfb + 0.4}] [expr {$yb + 0.2}] [expr {$x_cmfb + $cmfb_w - 0.4}] [expr {$yb + 1.0}]
rect m3 $xl2 [expr {$y_bias + 11.8}] [expr {$x_bias - 11.6}] [expr {$y_bias + 13.0}]
vdd_strap left [expr {$y_bias + 11.8}] [expr {$y_bias + 13.0}]

# take the CMFB's vdd rail to the right
rect m3 $x_cmfb [expr {$cmfb_h - 1.4}] [expr {$xr2 + $ring_w}] [expr {$cmfb_h + 1.0}]
vdd_strap right [expr {$cmfb_h - 1.4}] [expr {$cmfb_h + 1.0}]

# extend the second stage's vdd rail to the vdd ring and its vss rail to the vss ring
set x_ssr [expr {$x_ss + 71.0}]
rect m3 $x_ssr [expr {$y_ss + 28.0}] $xr [expr {$y_ss + 30.0}]
vdd_strap right [expr {$y_ss + 28.0}] [expr {$y_ss + 30.0}]
rect m3 $x_ssr [expr {$y_ss - 10.6}] [expr {$xr + $ring_w}] [expr {$y_ss - 8.6}]
rect via3 [expr {$xr + 0.4}] [expr {$y_ss - 10.4}] [expr {$xr + $ring_w - 0.4}] [expr {$y_ss - 8.8}]

# take the input stage's vdd line out to the left
set y_ivdd [expr {$y_in - 41.8}]
vias via3 [expr {$x_in - 35.2}] [expr {$x_in - 10.2}] $y_ivdd 1.0
rect m4 [expr {$xl + $ring_w + 1.0}] [expr {$y_ivdd - 0.8}] [expr {$x_in - 9.9}] [expr {$y_ivdd + 0.8}]
rect via3 [expr {$xl + $ring_w + 1.4}] [expr {$y_ivdd - 0.6}] [expr {$xl + $ring_w + 2.6}] [expr {$y_ivdd + 0.6}]
rect m3 $xl2 [expr {$y_ivdd - 0.8}] [expr {$xl + $ring_w + 3.0}] [expr {$y_ivdd + 0.8}]
vdd_strap left [expr {$y_ivdd - 0.8}] [expr {$y_ivdd + 0.8}]

# take the input stage's tail source strap out to the left on Metal5
set y_ivss [expr {$y_in + 17.7}]
vias via3 [expr {$x_in - 12.0}] [expr {$x_in - 3.0}] $y_ivss 1.0
rect m4 [expr {$x_in - 12.35}] [expr {$y_ivss - 0.25}] [expr {$x_in - 2.65}] [expr {$y_ivss + 0.25}]
vias via4 [expr {$x_in - 12.0}] [expr {$x_in - 3.0}] $y_ivss 1.0
rect m5 $xl [expr {$y_ivss - 1.0}] [expr {$x_in - 2.65}] [expr {$y_ivss + 1.0}]
rect via4 [expr {$xl + 0.4}] [expr {$y_ivss - 0.8}] [expr {$xl + $ring_w - 0.4}] [expr {$y_ivss + 0.8}]

# Route the inputs from the left edge into the feedback cell and down to the bases. inn takes
# the outer column, so the two never cross. inp lands one array row lower than inn, which
# evens out their lengths.
puts "plevo: routing the inputs"
set y_fbinp [expr {$y_fb + 23.0}]
set y_fbinn [expr {$y_fb + 61.0}]
set x_colinn [expr {$x_fb + 1.5}]
set x_colinp [expr {$x_fb + 3.5}]
set y_hinn 115.8
set y_hinp 116.8
set y_binp [expr {$y_in - 5.26}]
set y_binn [expr {$y_in + 2.55}]
foreach y [list $y_fbinp $y_fbinn] {
    rect m3 $x_left [expr {$y - 1.0}] [expr {$x_fb + 8.0}] [expr {$y + 1.0}]
}
via via3 $x_colinp $y_fbinp
via via3 $x_colinn $y_fbinn
rect m4 [expr {$x_colinp - 0.3}] [expr {$y_hinp - 0.2}] [expr {$x_colinp + 0.3}] $y_fbinp
rect m4 [expr {$x_colinn - 0.3}] [expr {$y_hinn - 0.2}] [expr {$x_colinn + 0.3}] $y_fbinn
rect m4 [expr {$x_colinp - 0.3}] [expr {$y_hinp - 0.2}] [expr {$x_in + 16.6}] [expr {$y_hinp + 0.2}]
rect m4 [expr {$x_colinn - 0.3}] [expr {$y_hinn - 0.2}] [expr {$x_in - 16.2}] [expr {$y_hinn + 0.2}]
rect m4 [expr {$x_in + 16.2}] [expr {$y_binp - 0.2}] [expr {$x_in + 16.6}] $y_hinp
rect m4 [expr {$x_in - 16.6}] [expr {$y_binn - 0.2}] [expr {$x_in - 16.2}] $y_hinn
rect via3 [expr {$x_in + 16.3}] [expr {$y_binp - 0.1}] [expr {$x_in + 16.5}] [expr {$y_binp + 0.1}]
rect via3 [expr {$x_in - 16.5}] [expr {$y_binn - 0.1}] [expr {$x_in - 16.3}] [expr {$y_binn + 0.1}]

# Route c1 and c2 side by side from the load straps to the second stage's gate lines, on Metal4
# over the input stage and up beside the second stage, then on Metal3 through its band between the
# vdd rail and the resistors. c1 turns up outside c2 and takes the lower track, so the two never cross
# outside the cell.
puts "plevo: routing c1, c2 and nb"
set y_c1 [expr {$y_in - 33.2}]
set y_c2 [expr {$y_in - 32.2}]
foreach net {c1 c2} y [list $y_c1 $y_c2] x0 {12.0 0.0} x_turn {57.6 56.6} band {31.5 32.5} x_ss_end {-59.5 59.5} {
    set x_gap [expr {$x_in + $x_turn}]
    set y_band [expr {$y_ss + $band}]
    rect via3 [expr {$x_in + $x0 - 0.1}] [expr {$y - 0.1}] [expr {$x_in + $x0 + 0.1}] [expr {$y + 0.1}]
    rect via3 [expr {$x_in + $x0 + 0.9}] [expr {$y - 0.1}] [expr {$x_in + $x0 + 1.1}] [expr {$y + 0.1}]
    rect m4 [expr {$x_in + $x0 - 0.2}] [expr {$y - 0.2}] [expr {$x_gap + 0.2}] [expr {$y + 0.2}]
    rect m4 [expr {$x_gap - 0.2}] [expr {$y - 0.2}] [expr {$x_gap + 0.2}] [expr {$y_band + 0.2}]
    rect via3 [expr {$x_gap - 0.1}] [expr {$y_band - 0.1}] [expr {$x_gap + 0.1}] [expr {$y_band + 0.1}]
    set x_end [expr {$x_ss + $x_ss_end}]
    rect m3 [expr {$x_gap - 0.2}] [expr {$y_band - 0.2}] [expr {$x_end + 0.3}] [expr {$y_band + 0.2}]
    rect via2 [expr {$x_end - 0.1}] [expr {$y_band - 0.1}] [expr {$x_end + 0.1}] [expr {$y_band + 0.1}]
}

# Route nb from the bias to the tail gate bar, the CMFB and the second stage's nb line, which it
# enters from below at the left of the centre column
set y_nbh [expr {$y_bias + 10.9}]
set x_nbcol 53.5
set y_nbss 39.0
set x_nbss [expr {$x_ss - 4.2}]
set y_nbbar [expr {$y_in + 6.28}]
rect m3 [expr {$x_bias + 23.8}] [expr {$y_nbh - 0.35}] [expr {$x_nbcol + 0.3}] [expr {$y_nbh + 0.35}]
via via3 [expr {$x_in - 5.0}] $y_nbh
rect m4 [expr {$x_in - 5.3}] $y_nbh [expr {$x_in - 4.7}] [expr {$y_nbbar + 0.25}]
rect m3 [expr {$x_in - 5.3}] [expr {$y_nbbar - 0.25}] [expr {$x_in - 4.7}] [expr {$y_nbbar + 0.25}]
rect via3 [expr {$x_in - 5.1}] [expr {$y_nbbar - 0.1}] [expr {$x_in - 4.9}] [expr {$y_nbbar + 0.1}]
rect via2 [expr {$x_in - 5.1}] [expr {$y_nbbar - 0.1}] [expr {$x_in - 4.9}] [expr {$y_nbbar + 0.1}]
via via3 $x_nbcol $y_nbh
rect m4 [expr {$x_nbcol - 0.3}] 4.6 [expr {$x_nbcol + 0.3}] [expr {$y_nbss + 0.35}]
via via3 $x_nbcol $y_nbss
rect m3 [expr {$x_nbcol - 0.3}] [expr {$y_nbss - 0.35}] [expr {$x_nbss + 0.3}] [expr {$y_nbss + 0.35}]
via via2 $x_nbss $y_nbss
rect m2 [expr {$x_nbss - 0.1}] $y_nbss [expr {$x_nbss + 0.1}] [expr {$y_ss - 10.6}]
via via3 $x_nbcol 5.0
via via2 $x_nbcol 5.0
rect m2 [expr {$x_nbcol - 0.25}] [expr {$cmfb_nb - 0.145}] [expr {$x_nbcol + 0.25}] 5.0
rect m2 [expr {$x_nbcol - 0.25}] [expr {$cmfb_nb - 0.145}] [expr {$x_cmfb + 0.5}] [expr {$cmfb_nb + 0.145}]

# route cmc from the CMFB up to the load gate bar
puts "plevo: routing cmc and vcmref"
set y_cmc [expr {$y_cmfb + $cmfb_cmc}]
set x_cmc [expr {$x_in + 5.0}]
set y_cmcbar [expr {$y_in - 40.97}]
rect m3 [expr {$x_cmc - 0.3}] [expr {$y_cmc - 0.2}] [expr {$x_cmfb + 0.5}] [expr {$y_cmc + 0.2}]
via via3 $x_cmc $y_cmc
rect m4 [expr {$x_cmc - 0.3}] $y_cmc [expr {$x_cmc + 0.3}] [expr {$y_cmcbar + 0.25}]
rect m3 [expr {$x_cmc - 0.3}] [expr {$y_cmcbar - 0.25}] [expr {$x_cmc + 0.3}] [expr {$y_cmcbar + 0.25}]
rect via3 [expr {$x_cmc - 0.1}] [expr {$y_cmcbar - 0.1}] [expr {$x_cmc + 0.1}] [expr {$y_cmcbar + 0.1}]
rect via2 [expr {$x_cmc - 0.1}] [expr {$y_cmcbar - 0.1}] [expr {$x_cmc + 0.1}] [expr {$y_cmcbar + 0.1}]

# bring vcmref in from the bottom edge
set x_vcm [expr {$x_cmfb - 3.0}]
set y_vcm [expr {$y_cmfb + $cmfb_vcmref}]
rect m3 [expr {$x_vcm - 0.5}] [expr {$y_vcm - 0.2}] [expr {$x_cmfb + 0.5}] [expr {$y_vcm + 0.2}]
rect m3 [expr {$x_vcm - 0.5}] $y_bottom [expr {$x_vcm + 0.5}] [expr {$y_vcm + 0.2}]

# bring iref in from the left edge
set y_iref [expr {$y_bias - 3.99}]
rect m3 $x_left [expr {$y_iref - 0.4}] [expr {$x_bias - 11.0}] [expr {$y_iref + 0.4}]

# Bring en down from the top edge on Metal2, in the gap between the vss ring and the feedback cell,
# and along under the bias cell's vdd strap into its en line
puts "plevo: routing en, pd and en_buf"
set x_en -59.5
set y_enbias [expr {$y_bias + 11.7}]
rect m2 [expr {$x_en - 0.3}] [expr {$y_enbias - 0.15}] [expr {$x_en + 0.3}] $y_top
rect m2 [expr {$x_en - 0.3}] [expr {$y_enbias - 0.15}] [expr {$x_bias - 11.6}] [expr {$y_enbias + 0.15}]

# Route pd from the top of the bias cell along the gap under the input stage, up beside the CMFB on
# Metal4 and into the second stage's pd line on its left edge
set x_pdbias [expr {$x_bias + 12.4}]
set y_pdrun 27.0
set x_pdcol 60.5
set y_pdss [expr {$y_ss - 6.0}]
set x_pdss [expr {$x_ss - 70.75}]
rect m2 [expr {$x_pdbias - 0.1}] [expr {$y_bias + 12.8}] [expr {$x_pdbias + 0.1}] [expr {$y_pdrun + 0.2}]
via via2 $x_pdbias $y_pdrun 0.1 0.1
rect m3 [expr {$x_pdbias - 0.2}] [expr {$y_pdrun - 0.2}] [expr {$x_pdcol + 0.2}] [expr {$y_pdrun + 0.2}]
via via3 $x_pdcol $y_pdrun
rect m4 [expr {$x_pdcol - 0.3}] $y_pdrun [expr {$x_pdcol + 0.3}] $y_pdss
via via3 $x_pdcol $y_pdss
rect m3 [expr {$x_pdcol - 0.2}] [expr {$y_pdss - 0.2}] [expr {$x_pdss + 0.15}] [expr {$y_pdss + 0.2}]
via via2 $x_pdss $y_pdss 0.1 0.1

# Route en_buf from the top of the bias cell to the input stage's en_buf stub above the gap
set x_ebbias [expr {$x_bias + 13.0}]
set y_ebrun 28.2
set x_ebin [expr {$x_in - 12.0}]
rect m2 [expr {$x_ebbias - 0.1}] [expr {$y_bias + 12.8}] [expr {$x_ebbias + 0.1}] [expr {$y_ebrun + 0.2}]
via via2 $x_ebbias $y_ebrun 0.1 0.1
rect m3 [expr {$x_ebbias - 0.2}] [expr {$y_ebrun - 0.2}] [expr {$x_ebin + 0.2}] [expr {$y_ebrun + 0.2}]
rect m3 [expr {$x_ebin - 0.2}] [expr {$y_ebrun - 0.2}] [expr {$x_ebin + 0.2}] [expr {$y_in - 58.2}]

# Route the outputs to columns beside the second stage, which rise on Metal5 to the feedback
# cell's output end and the right edge. outp drops on Metal4 from its own half's drain plate and
# passes under the second stage.
puts "plevo: routing the outputs"
set x_outn 211.0
set x_outp 213.5
set y_optrack 37.0
set y_fboutn [expr {$y_fb + 34.0}]
set y_fboutp [expr {$y_fb + 50.0}]
set x_cop [expr {$x_cmfb + $cmfb_outp}]
set x_con [expr {$x_cmfb + $cmfb_outn}]
set y_chan [expr {$cmfb_h + 1.4}]

rect m4 [expr {$x_ss - 45.0}] [expr {$y_optrack - 0.75}] [expr {$x_ss - 40.0}] [expr {$y_ss + 20.6}]
rect via3 [expr {$x_ss - 44.6}] [expr {$y_ss + 8.2}] [expr {$x_ss - 40.4}] [expr {$y_ss + 20.2}]
rect m4 [expr {$x_cop - 0.2}] $cmfb_h [expr {$x_cop + 0.2}] $y_optrack
rect m4 [expr {$x_ss - 45.0}] [expr {$y_optrack - 0.75}] [expr {$x_outp + 0.5}] [expr {$y_optrack + 0.75}]
via via4 $x_outp $y_optrack 0.3 0.5
rect m5 [expr {$x_outp - 0.5}] [expr {$y_optrack - 0.6}] [expr {$x_outp + 0.5}] [expr {$y_fboutp + 0.5}]
via via4 $x_outp $y_fboutp 0.3 0.3
via via3 $x_outp $y_fboutp 0.3 0.3
rect m3 [expr {$fb_right - 1.0}] [expr {$y_fboutp - 0.5}] $x_right [expr {$y_fboutp + 0.5}]

rect m3 [expr {$x_ssr - 1.0}] [expr {$y_ss + 7.5}] [expr {$x_outn + 0.5}] [expr {$y_ss + 11.5}]
via via3 $x_outn [expr {$y_ss + 9.5}] 0.3 1.7
via via4 $x_outn [expr {$y_ss + 9.5}] 0.3 1.7
rect m4 [expr {$x_con - 0.2}] $cmfb_h [expr {$x_con + 0.2}] [expr {$y_chan + 0.3}]
via via4 $x_con $y_chan 0.1 0.2
rect m5 [expr {$x_con - 0.3}] [expr {$y_chan - 0.5}] [expr {$x_outn + 0.5}] [expr {$y_chan + 0.5}]
rect m5 [expr {$x_outn - 0.5}] [expr {$y_chan - 0.5}] [expr {$x_outn + 0.5}] [expr {$y_fboutn + 0.5}]
via via4 $x_outn $y_fboutn 0.3 0.3
via via3 $x_outn $y_fboutn 0.3 0.3
rect m3 [expr {$fb_right - 1.0}] [expr {$y_fboutn - 0.5}] $x_right [expr {$y_fboutn + 0.5}]

# Bring rsel straight down to the feedback cell, and on Metal2 over the feedback cell's top edge,
# down the right side and under the second stage into its rsel line, right of the centre column.
# That keeps it clear of inp, inn, c1 and c2.
set x_rsel [expr {$x_fb + 172.0}]
set x_rselcol 216.0
set y_rseltop [expr {$fb_top + 0.8}]
set y_rselss 40.2
set x_rselss [expr {$x_ss + 4.2}]
rect m2 [expr {$x_rsel - 0.4}] [expr {$fb_top - 0.5}] [expr {$x_rsel + 0.4}] $y_top
rect m2 [expr {$x_rsel - 0.4}] [expr {$y_rseltop - 0.2}] [expr {$x_rselcol + 0.2}] [expr {$y_rseltop + 0.2}]
rect m2 [expr {$x_rselcol - 0.2}] [expr {$y_rselss - 0.2}] [expr {$x_rselcol + 0.2}] [expr {$y_rseltop + 0.2}]
rect m2 [expr {$x_rselss - 0.1}] [expr {$y_rselss - 0.2}] [expr {$x_rselcol + 0.2}] [expr {$y_rselss + 0.2}]
rect m2 [expr {$x_rselss - 0.1}] [expr {$y_rselss - 0.2}] [expr {$x_rselss + 0.1}] [expr {$y_ss - 10.6}]

# Carry vss over the vdd ring to the left edge on Metal5, so that a router on Metal4 need not
# cross the vdd ring to reach it
rect m5 $x_left 78.5 [expr {$xl + $ring_w}] 81.5
rect via4 [expr {$xl + 0.4}] 78.9 [expr {$xl + $ring_w - 0.4}] 81.1

# Label the ports, in the schematic's order
puts "plevo: labelling ports and writing GDS and LEF"
pin inp 1 m3 [expr {$x_left + 0.5}] $y_fbinp 0.5 0.5
pin inn 2 m3 [expr {$x_left + 0.5}] $y_fbinn 0.5 0.5
pin outp 3 m3 [expr {$x_right - 0.5}] $y_fboutp 0.5 0.4
pin outn 4 m3 [expr {$x_right - 0.5}] $y_fboutn 0.5 0.4
pin rsel 5 m2 $x_rsel [expr {$y_top - 0.5}] 0.35 0.5
pin en 6 m2 $x_en [expr {$y_top - 0.5}] 0.3 0.5
pin iref 7 m3 [expr {$x_left + 0.5}] $y_iref 0.5 0.35
pin vcmref 8 m3 $x_vcm [expr {$y_bottom + 0.5}] 0.45 0.5
pin vdd 9 m4 [expr {$x_left + 1.5}] 100.0 1.5 1.5
pin vss 10 m5 [expr {$x_left + 0.5}] 80.0 0.5 1.5

# give each port its direction and use for the LEF
foreach {name class use} {inp input signal inn input signal outp output signal outn output signal
        rsel input signal en input signal iref input signal vcmref input signal vdd inout power vss inout ground} {
    port $name class $class
    port $name use $use
}

select top cell
puts "plevo bbox: [box values]"
gds write plevo.gds
lef write plevo -pinonly
quit -noprompt
