v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=outp}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=outn}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=vcmref}
C {opin.sym} -400 -340 0 0 {name=p4 lab=cmc}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=nb}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=vss}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=RS1 w=0.5e-6 l=68e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=outp}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=vsense}
T {200 kOhm, light load on the output} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 0 0 0 {name=RS2 w=0.5e-6 l=68e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 1 {name=l3 lab=outn}
C {lab_pin.sym} 300 30 0 1 {name=l4 lab=vsense}
T {200 kOhm, light load on the output} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CS1 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l5 lab=outp}
C {lab_pin.sym} 600 30 0 1 {name=l6 lab=vsense}
T {0.3 pF, bypasses the sense resistor at high frequency} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=CS2 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=l7 lab=outn}
C {lab_pin.sym} 900 30 0 1 {name=l8 lab=vsense}
T {0.3 pF, bypasses the sense resistor at high frequency} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=MN1 l=0.8u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l9 lab=cmc}
C {lab_pin.sym} -20 250 0 0 {name=l10 lab=vsense}
C {lab_pin.sym} 20 280 0 1 {name=l11 lab=es}
C {lab_pin.sym} 20 250 0 1 {name=l12 lab=vss}
T {12/0.8 keeps tail and drain saturated at ss_cold} 40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 250 0 0 {name=MN2 l=0.8u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 1 {name=l13 lab=dref}
C {lab_pin.sym} 280 250 0 0 {name=l14 lab=vcmref}
C {lab_pin.sym} 320 280 0 1 {name=l15 lab=es}
C {lab_pin.sym} 320 250 0 1 {name=l16 lab=vss}
T {12/0.8 keeps tail and drain saturated at ss_cold} 340 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 250 0 0 {name=MT l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l17 lab=es}
C {lab_pin.sym} 580 250 0 0 {name=l18 lab=nb}
C {lab_pin.sym} 620 280 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 620 250 0 1 {name=l20 lab=vss}
T {2x bias master, tail 20 uA} 640 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 250 0 0 {name=MP1 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 220 0 1 {name=l21 lab=sp1}
C {lab_pin.sym} 880 250 0 0 {name=l22 lab=cmc}
C {lab_pin.sym} 920 280 0 1 {name=l23 lab=cmc}
C {lab_pin.sym} 920 250 0 1 {name=l24 lab=vdd}
T {cmc master, 40/1 keeps the cmc pole above 13 MHz} 940 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 500 0 0 {name=RP1 w=1e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 470 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 0 530 0 1 {name=l26 lab=sp1}
T {20 kOhm, 0.2 V drop as in the loads} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 500 0 0 {name=MP2 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l27 lab=sp2}
C {lab_pin.sym} 280 500 0 0 {name=l28 lab=dref}
C {lab_pin.sym} 320 530 0 1 {name=l29 lab=dref}
C {lab_pin.sym} 320 500 0 1 {name=l30 lab=vdd}
T {matches the cmc master} 340 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 500 0 0 {name=RP2 w=1e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 470 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 600 530 0 1 {name=l32 lab=sp2}
T {20 kOhm, 0.2 V drop as in the loads} 640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 500 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 900 470 0 1 {name=l33 lab=cmc}
C {lab_pin.sym} 900 530 0 1 {name=l34 lab=vss}
T {wire estimate} 940 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 750 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 720 0 1 {name=l35 lab=vsense}
C {lab_pin.sym} 0 780 0 1 {name=l36 lab=vss}
T {wire estimate} 40 790 0 0 0.2 0.2 {}
