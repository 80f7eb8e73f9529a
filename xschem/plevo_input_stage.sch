v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -2100 100 0 0 {name=p1 lab=inp}
C {ipin.sym} -2100 160 0 0 {name=p2 lab=inn}
C {opin.sym} 2100 -200 0 0 {name=p3 lab=c1}
C {opin.sym} 2100 -100 0 0 {name=p4 lab=c2}
C {iopin.sym} 2100 200 0 0 {name=p5 lab=tail}
C {ipin.sym} -2100 -380 0 0 {name=p6 lab=cmc}
C {ipin.sym} -2100 -330 0 0 {name=p7 lab=nb}
C {ipin.sym} -2100 -280 0 0 {name=p10 lab=en_buf}
C {iopin.sym} -2100 -480 0 1 {name=p8 lab=vdd}
C {iopin.sym} -2100 300 0 1 {name=p9 lab=vss}
N -2100 -480 300 -480 {}
N -2100 300 1880 300 {}
N -1880 -100 -140 -100 {}
N 140 -100 2100 -100 {}
N -1260 100 1260 100 {}
N -2100 100 -1920 100 {}
C {lab_wire.sym} -200 -100 0 0 {name=l1 lab=c1}
C {lab_wire.sym} 200 -100 0 1 {name=l2 lab=c2}
C {lab_wire.sym} -60 100 0 0 {name=l3 lab=tail}

C {sg13g2_pr/rppd.sym} -140 -410 0 1 {name=RS1 w=1e-6 l=66.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N -140 -480 -140 -440 {}
N -140 -380 -140 -320 {}
C {lab_pin.sym} -140 -350 0 0 {name=l4 lab=s1}
T {17.4 kOhm, 0.19 V drop
divides load noise} -560 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -120 -290 0 1 {name=MP1 l=1u w=46u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N -140 -290 -150 -290 {}
N -150 -290 -150 -330 {}
N -150 -330 -300 -330 {}
N -300 -330 -300 -480 {}
N -140 -260 -140 -100 {}
T {1.15x cmc master, collector
plus bleed plus pull-down} -420 -230 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 140 -410 0 0 {name=RS2 w=1e-6 l=66.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 140 -480 140 -440 {}
N 140 -380 140 -320 {}
C {lab_pin.sym} 140 -350 0 1 {name=l5 lab=s2}
T {17.4 kOhm, 0.19 V drop
divides load noise} 560 -440 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 -290 0 0 {name=MP2 l=1u w=46u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 140 -290 150 -290 {}
N 150 -290 150 -330 {}
N 150 -330 300 -330 {}
N 300 -330 300 -480 {}
N 140 -260 140 -100 {}
T {1.15x cmc master, collector
plus bleed plus pull-down} 420 -230 0 1 0.2 0.2 {}

N -100 -290 100 -290 {}
C {lab_wire.sym} -40 -290 0 0 {name=l6 lab=cmc}

C {sg13g2_pr/sg13_hv_nmos.sym} -20 190 0 0 {name=MT l=2u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
N 0 100 0 160 {}
N 0 220 0 300 {}
N 0 190 10 190 {}
N 10 190 10 220 {}
N 10 220 0 220 {}
C {lab_pin.sym} -40 190 0 0 {name=l7 lab=nb}
T {2x bias master, 20 uA, 4x area
for the I/Q phase match} 20 240 0 0 0.2 0.2 {}

C {sg13g2_pr/npn13G2.sym} -1280 0 0 0 {name=Q1A model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
N -1260 -30 -1260 -100 {}
N -1260 30 -1260 100 {}
C {lab_pin.sym} -1300 0 0 0 {name=l8 lab=inp}
C {lab_pin.sym} -1260 0 0 1 {name=l9 lab=vss}
C {sg13g2_pr/npn13G2.sym} -1140 0 0 0 {name=Q1B model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
N -1120 -30 -1120 -100 {}
N -1120 30 -1120 100 {}
C {lab_pin.sym} -1160 0 0 0 {name=l10 lab=inp}
C {lab_pin.sym} -1120 0 0 1 {name=l11 lab=vss}
C {sg13g2_pr/npn13G2.sym} -1000 0 0 0 {name=Q1C model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
N -980 -30 -980 -100 {}
N -980 30 -980 100 {}
C {lab_pin.sym} -1020 0 0 0 {name=l12 lab=inp}
C {lab_pin.sym} -980 0 0 1 {name=l13 lab=vss}
C {sg13g2_pr/npn13G2.sym} -860 0 0 0 {name=Q1D model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
N -840 -30 -840 -100 {}
N -840 30 -840 100 {}
C {lab_pin.sym} -880 0 0 0 {name=l14 lab=inp}
C {lab_pin.sym} -840 0 0 1 {name=l15 lab=vss}
C {sg13g2_pr/npn13G2.sym} -720 0 0 0 {name=Q1E model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
N -700 -30 -700 -100 {}
N -700 30 -700 100 {}
C {lab_pin.sym} -740 0 0 0 {name=l16 lab=inp}
C {lab_pin.sym} -700 0 0 1 {name=l17 lab=vss}
C {sg13g2_pr/npn13G2.sym} -580 0 0 0 {name=Q1F model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
N -560 -30 -560 -100 {}
N -560 30 -560 100 {}
C {lab_pin.sym} -600 0 0 0 {name=l18 lab=inp}
C {lab_pin.sym} -560 0 0 1 {name=l19 lab=vss}
C {sg13g2_pr/npn13G2.sym} -440 0 0 0 {name=Q1G model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
N -420 -30 -420 -100 {}
N -420 30 -420 100 {}
C {lab_pin.sym} -460 0 0 0 {name=l20 lab=inp}
C {lab_pin.sym} -420 0 0 1 {name=l21 lab=vss}
C {sg13g2_pr/npn13G2.sym} -300 0 0 0 {name=Q1H model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
N -280 -30 -280 -100 {}
N -280 30 -280 100 {}
C {lab_pin.sym} -320 0 0 0 {name=l22 lab=inp}
C {lab_pin.sym} -280 0 0 1 {name=l23 lab=vss}
T {eight units of 1.25 uA each,
because the PDK draws each
unit's area at random and the
count sets the offset. selft=0 because the
thermal network stalls at zero current and in the cold} -1240 140 0 0 0.2 0.2 {}

C {sg13g2_pr/npn13G2.sym} 1280 0 0 1 {name=Q2A model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
N 1260 -30 1260 -100 {}
N 1260 30 1260 100 {}
C {lab_pin.sym} 1300 0 0 1 {name=l24 lab=inn}
C {lab_pin.sym} 1260 0 0 0 {name=l25 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1140 0 0 1 {name=Q2B model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
N 1120 -30 1120 -100 {}
N 1120 30 1120 100 {}
C {lab_pin.sym} 1160 0 0 1 {name=l26 lab=inn}
C {lab_pin.sym} 1120 0 0 0 {name=l27 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 1 {name=Q2C model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
N 980 -30 980 -100 {}
N 980 30 980 100 {}
C {lab_pin.sym} 1020 0 0 1 {name=l28 lab=inn}
C {lab_pin.sym} 980 0 0 0 {name=l29 lab=vss}
C {sg13g2_pr/npn13G2.sym} 860 0 0 1 {name=Q2D model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
N 840 -30 840 -100 {}
N 840 30 840 100 {}
C {lab_pin.sym} 880 0 0 1 {name=l30 lab=inn}
C {lab_pin.sym} 840 0 0 0 {name=l31 lab=vss}
C {sg13g2_pr/npn13G2.sym} 720 0 0 1 {name=Q2E model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
N 700 -30 700 -100 {}
N 700 30 700 100 {}
C {lab_pin.sym} 740 0 0 1 {name=l32 lab=inn}
C {lab_pin.sym} 700 0 0 0 {name=l33 lab=vss}
C {sg13g2_pr/npn13G2.sym} 580 0 0 1 {name=Q2F model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
N 560 -30 560 -100 {}
N 560 30 560 100 {}
C {lab_pin.sym} 600 0 0 1 {name=l34 lab=inn}
C {lab_pin.sym} 560 0 0 0 {name=l35 lab=vss}
C {sg13g2_pr/npn13G2.sym} 440 0 0 1 {name=Q2G model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
N 420 -30 420 -100 {}
N 420 30 420 100 {}
C {lab_pin.sym} 460 0 0 1 {name=l36 lab=inn}
C {lab_pin.sym} 420 0 0 0 {name=l37 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 0 0 1 {name=Q2H model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
N 280 -30 280 -100 {}
N 280 30 280 100 {}
C {lab_pin.sym} 320 0 0 1 {name=l38 lab=inn}
C {lab_pin.sym} 280 0 0 0 {name=l39 lab=vss}
T {eight units of 1.25 uA each,
because the PDK draws each
unit's area at random and the
count sets the offset. selft=0 because the
thermal network stalls at zero current and in the cold} 1240 140 0 1 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} -1460 100 0 0 {name=MW1 l=100u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -1440 70 -1440 -100 {}
N -1440 130 -1440 300 {}
N -1440 100 -1430 100 {}
N -1430 100 -1430 130 {}
N -1430 130 -1440 130 {}
C {lab_pin.sym} -1480 100 0 0 {name=l40 lab=en_buf}
T {0.2 uA pull-down holds c1
low until nb and cmc are up;
off in power-down (en_buf)} -1420 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1680 100 0 0 {name=MB1 l=5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -1660 70 -1660 -100 {}
N -1660 130 -1660 300 {}
N -1660 100 -1650 100 {}
N -1650 100 -1650 130 {}
N -1650 130 -1660 130 {}
C {lab_pin.sym} -1700 100 0 0 {name=l41 lab=nb}
T {bleed 1 uA, 40 um2 gate
for low 1/f noise} -1640 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1900 100 0 0 {name=MC1 l=1u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
N -1880 70 -1880 -100 {}
N -1880 130 -1880 300 {}
N -1880 100 -1840 100 {}
C {lab_pin.sym} -1840 100 0 1 {name=l45 lab=vdd}
T {clamp, conducts once c1 is a
threshold above inp. n-well on vdd
for body bias at rest, under 10 nA
at ff_hot; wide, to hold VCE in
start-up, and 1 um long for the leak} -1860 170 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1460 100 0 1 {name=MW2 l=100u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1440 70 1440 -100 {}
N 1440 130 1440 300 {}
N 1440 100 1430 100 {}
N 1430 100 1430 130 {}
N 1430 130 1440 130 {}
C {lab_pin.sym} 1480 100 0 1 {name=l42 lab=en_buf}
T {0.2 uA pull-down holds c2
low until nb and cmc are up;
off in power-down (en_buf)} 1420 170 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 100 0 1 {name=MB2 l=5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1660 70 1660 -100 {}
N 1660 130 1660 300 {}
N 1660 100 1650 100 {}
N 1650 100 1650 130 {}
N 1650 130 1660 130 {}
C {lab_pin.sym} 1700 100 0 1 {name=l43 lab=nb}
T {bleed 1 uA, 40 um2 gate
for low 1/f noise} 1640 170 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 100 0 1 {name=MC2 l=1u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1880 70 1880 -100 {}
N 1880 130 1880 300 {}
N 1880 100 1840 100 {}
C {lab_pin.sym} 1840 100 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 1920 100 0 1 {name=l44 lab=inn}
T {clamp, conducts once c2 is a
threshold above inn. n-well on vdd
for body bias at rest, under 10 nA
at ff_hot; wide, to hold VCE in
start-up, and 1 um long for the leak} 1860 170 0 1 0.2 0.2 {}
