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
T {unit of eight, 1.25 uA} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q1C model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=c1}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
T {unit of eight, 1.25 uA} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 0 0 0 {name=Q1D model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=c1}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=inp}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vss}
T {unit of eight, 1.25 uA} 940 40 0 0 0.2 0.2 {}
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
T {unit of eight, 1.25 uA} 340 290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 250 0 0 {name=Q2C model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 620 220 0 1 {name=l25 lab=c2}
C {lab_pin.sym} 580 250 0 0 {name=l26 lab=inn}
C {lab_pin.sym} 620 280 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 620 250 0 1 {name=l28 lab=vss}
T {unit of eight, 1.25 uA} 640 290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 250 0 0 {name=Q2D model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 920 220 0 1 {name=l29 lab=c2}
C {lab_pin.sym} 880 250 0 0 {name=l30 lab=inn}
C {lab_pin.sym} 920 280 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 920 250 0 1 {name=l32 lab=vss}
T {unit of eight, 1.25 uA} 940 290 0 0 0.2 0.2 {}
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
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=Q1E model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1220 -30 0 1 {name=l71 lab=c1}
C {lab_pin.sym} 1180 0 0 0 {name=l72 lab=inp}
C {lab_pin.sym} 1220 30 0 1 {name=l73 lab=tail}
C {lab_pin.sym} 1220 0 0 1 {name=l74 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 0 0 0 {name=Q1F model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1520 -30 0 1 {name=l75 lab=c1}
C {lab_pin.sym} 1480 0 0 0 {name=l76 lab=inp}
C {lab_pin.sym} 1520 30 0 1 {name=l77 lab=tail}
C {lab_pin.sym} 1520 0 0 1 {name=l78 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 0 0 0 {name=Q1G model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1820 -30 0 1 {name=l79 lab=c1}
C {lab_pin.sym} 1780 0 0 0 {name=l80 lab=inp}
C {lab_pin.sym} 1820 30 0 1 {name=l81 lab=tail}
C {lab_pin.sym} 1820 0 0 1 {name=l82 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2100 0 0 0 {name=Q1H model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 2120 -30 0 1 {name=l83 lab=c1}
C {lab_pin.sym} 2080 0 0 0 {name=l84 lab=inp}
C {lab_pin.sym} 2120 30 0 1 {name=l85 lab=tail}
C {lab_pin.sym} 2120 0 0 1 {name=l86 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 250 0 0 {name=Q2E model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1220 220 0 1 {name=l87 lab=c2}
C {lab_pin.sym} 1180 250 0 0 {name=l88 lab=inn}
C {lab_pin.sym} 1220 280 0 1 {name=l89 lab=tail}
C {lab_pin.sym} 1220 250 0 1 {name=l90 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 250 0 0 {name=Q2F model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1520 220 0 1 {name=l91 lab=c2}
C {lab_pin.sym} 1480 250 0 0 {name=l92 lab=inn}
C {lab_pin.sym} 1520 280 0 1 {name=l93 lab=tail}
C {lab_pin.sym} 1520 250 0 1 {name=l94 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 250 0 0 {name=Q2G model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1820 220 0 1 {name=l95 lab=c2}
C {lab_pin.sym} 1780 250 0 0 {name=l96 lab=inn}
C {lab_pin.sym} 1820 280 0 1 {name=l97 lab=tail}
C {lab_pin.sym} 1820 250 0 1 {name=l98 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2100 250 0 0 {name=Q2H model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 2120 220 0 1 {name=l99 lab=c2}
C {lab_pin.sym} 2080 250 0 0 {name=l100 lab=inn}
C {lab_pin.sym} 2120 280 0 1 {name=l101 lab=tail}
C {lab_pin.sym} 2120 250 0 1 {name=l102 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 500 0 0 {name=MC1 l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l103 lab=c1}
C {lab_pin.sym} 1180 500 0 0 {name=l104 lab=inp}
C {lab_pin.sym} 1220 530 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 1220 500 0 1 {name=l106 lab=c1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 500 0 0 {name=MC2 l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 470 0 1 {name=l107 lab=c2}
C {lab_pin.sym} 1480 500 0 0 {name=l108 lab=inn}
C {lab_pin.sym} 1520 530 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 1520 500 0 1 {name=l110 lab=c2}
T {clamp, conducts once the collector is a threshold above its base, 24 nA at rest at ff_hot} 1240 540 0 0 0.2 0.2 {}
