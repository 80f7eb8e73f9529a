v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=c1}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=c2}
C {opin.sym} -400 -360 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -340 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=nb}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 l=0.5u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=c1}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=outp}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {gm2 1.7 mS at 150 uA, wide for low VSG and VCE} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MN1 l=1u w=300u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=outp}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=nb}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
T {15x bias master, sink 150 uA} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CC1 model=cap_cmim w=51.5e-6 l=51.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l9 lab=outp}
C {lab_pin.sym} 600 30 0 1 {name=l10 lab=z1}
T {Cc 4 pF for 15 MHz GBW} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=RZ1 w=2e-6 l=7.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 1 {name=l11 lab=z1}
C {lab_pin.sym} 900 30 0 1 {name=l12 lab=c1}
T {Rz 1 kOhm, above 1/gm2, zero in left half plane} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 250 0 0 {name=MP2 l=0.5u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 280 250 0 0 {name=l16 lab=c2}
C {lab_pin.sym} 320 280 0 1 {name=l17 lab=outn}
C {lab_pin.sym} 320 250 0 1 {name=l18 lab=vdd}
T {gm2 1.7 mS at 150 uA, wide for low VSG and VCE} 340 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 250 0 0 {name=MN2 l=1u w=300u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l19 lab=outn}
C {lab_pin.sym} 580 250 0 0 {name=l20 lab=nb}
C {lab_pin.sym} 620 280 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 620 250 0 1 {name=l22 lab=vss}
T {15x bias master, sink 150 uA} 640 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 250 0 0 {name=CC2 model=cap_cmim w=51.5e-6 l=51.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 220 0 1 {name=l23 lab=outn}
C {lab_pin.sym} 900 280 0 1 {name=l24 lab=z2}
T {Cc 4 pF for 15 MHz GBW} 940 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 500 0 0 {name=RZ2 w=2e-6 l=7.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 470 0 1 {name=l25 lab=z2}
C {lab_pin.sym} 0 530 0 1 {name=l26 lab=c2}
T {Rz 1 kOhm, above 1/gm2, zero in left half plane} 40 540 0 0 0.2 0.2 {}
