v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -360 0 0 {name=p3 lab=c1}
C {opin.sym} -400 -340 0 0 {name=p4 lab=c2}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=tail}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=cmc}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=nb}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1A model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=c1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {selft=0, the thermal network stalls at zero current and in the cold} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q1B model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=c1}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
T {unit of four, 2.5 uA} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q1C model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=c1}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
T {unit of four, 2.5 uA} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 0 0 0 {name=Q1D model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=c1}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=inp}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vss}
T {unit of four, 2.5 uA} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 250 0 0 {name=Q2A model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 20 220 0 1 {name=l17 lab=c2}
C {lab_pin.sym} -20 250 0 0 {name=l18 lab=inn}
C {lab_pin.sym} 20 280 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 20 250 0 1 {name=l20 lab=vss}
T {selft=0, the thermal network stalls at zero current and in the cold} 40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 250 0 0 {name=Q2B model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 320 220 0 1 {name=l21 lab=c2}
C {lab_pin.sym} 280 250 0 0 {name=l22 lab=inn}
C {lab_pin.sym} 320 280 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 320 250 0 1 {name=l24 lab=vss}
T {unit of four, 2.5 uA} 340 290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 250 0 0 {name=Q2C model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 620 220 0 1 {name=l25 lab=c2}
C {lab_pin.sym} 580 250 0 0 {name=l26 lab=inn}
C {lab_pin.sym} 620 280 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 620 250 0 1 {name=l28 lab=vss}
T {unit of four, 2.5 uA} 640 290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 250 0 0 {name=Q2D model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 920 220 0 1 {name=l29 lab=c2}
C {lab_pin.sym} 880 250 0 0 {name=l30 lab=inn}
C {lab_pin.sym} 920 280 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 920 250 0 1 {name=l32 lab=vss}
T {unit of four, 2.5 uA} 940 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 500 0 0 {name=MT l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l33 lab=tail}
C {lab_pin.sym} -20 500 0 0 {name=l34 lab=nb}
C {lab_pin.sym} 20 530 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 500 0 1 {name=l36 lab=vss}
T {2x bias master, 20 uA, vdss 0.12 V at ss_cold} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 500 0 0 {name=MP1 l=1u w=46u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l37 lab=s1}
C {lab_pin.sym} 280 500 0 0 {name=l38 lab=cmc}
C {lab_pin.sym} 320 530 0 1 {name=l39 lab=c1}
C {lab_pin.sym} 320 500 0 1 {name=l40 lab=vdd}
T {1.15x cmc master, collector plus bleed plus pull-down} 340 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 500 0 0 {name=RS1 w=1e-6 l=66.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 470 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 600 530 0 1 {name=l42 lab=s1}
T {17.4 kOhm, 0.19 V drop divides load noise} 640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 500 0 0 {name=MB1 l=5u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=l43 lab=c1}
C {lab_pin.sym} 880 500 0 0 {name=l44 lab=nb}
C {lab_pin.sym} 920 530 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 920 500 0 1 {name=l46 lab=vss}
T {bleed 1 uA, 30 um2 gate for low 1/f noise} 940 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 750 0 0 {name=MW1 l=100u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 1 {name=l47 lab=c1}
C {lab_pin.sym} -20 750 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 20 780 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 20 750 0 1 {name=l50 lab=vss}
T {0.2 uA pull-down holds the collector low until nb and cmc are up} 40 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 750 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 300 720 0 1 {name=l51 lab=c1}
C {lab_pin.sym} 300 780 0 1 {name=l52 lab=vss}
T {wire estimate} 340 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 750 0 0 {name=MP2 l=1u w=46u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 720 0 1 {name=l53 lab=s2}
C {lab_pin.sym} 580 750 0 0 {name=l54 lab=cmc}
C {lab_pin.sym} 620 780 0 1 {name=l55 lab=c2}
C {lab_pin.sym} 620 750 0 1 {name=l56 lab=vdd}
T {1.15x cmc master, collector plus bleed plus pull-down} 640 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 750 0 0 {name=RS2 w=1e-6 l=66.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 720 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 900 780 0 1 {name=l58 lab=s2}
T {17.4 kOhm, 0.19 V drop divides load noise} 940 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MB2 l=5u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l59 lab=c2}
C {lab_pin.sym} -20 1000 0 0 {name=l60 lab=nb}
C {lab_pin.sym} 20 1030 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l62 lab=vss}
T {bleed 1 uA, 30 um2 gate for low 1/f noise} 40 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1000 0 0 {name=MW2 l=100u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=l63 lab=c2}
C {lab_pin.sym} 280 1000 0 0 {name=l64 lab=vdd}
C {lab_pin.sym} 320 1030 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 320 1000 0 1 {name=l66 lab=vss}
T {0.2 uA pull-down holds the collector low until nb and cmc are up} 340 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 1000 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 600 970 0 1 {name=l67 lab=c2}
C {lab_pin.sym} 600 1030 0 1 {name=l68 lab=vss}
T {wire estimate} 640 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 1000 0 0 {name=CW3 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 900 970 0 1 {name=l69 lab=tail}
C {lab_pin.sym} 900 1030 0 1 {name=l70 lab=vss}
T {wire estimate} 940 1040 0 0 0.2 0.2 {}
