v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -120 0 0 {name=p1 lab=outp}
C {ipin.sym} -700 -200 0 0 {name=p2 lab=outn}
C {ipin.sym} -700 120 0 0 {name=p3 lab=vcmref}
C {opin.sym} 1400 -200 0 0 {name=p4 lab=cmc}
C {ipin.sym} -700 170 0 0 {name=p5 lab=nb}
C {iopin.sym} -700 -460 0 1 {name=p6 lab=vdd}
C {iopin.sym} -700 240 0 1 {name=p7 lab=vss}
N -700 -460 1300 -460 {}
N -700 240 1150 240 {}

N -700 -120 -260 -120 {}
N -260 -120 -140 -120 {}
N -700 -200 260 -200 {}
N 260 -200 260 -120 {}
N 140 -120 260 -120 {}
N -260 20 260 20 {}
C {lab_wire.sym} -60 20 0 0 {name=l1 lab=vsense}

C {sg13g2_pr/rhigh.sym} -260 -50 0 1 {name=RS1 w=0.5e-6 l=68e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N -260 -120 -260 -80 {}
N -260 -20 -260 20 {}
T {200 kOhm, light load
on the output} -400 -70 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -140 -50 0 0 {name=CS1 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
N -140 -120 -140 -80 {}
N -140 -20 -140 20 {}
T {0.3 pF, bypasses the sense
resistor at high frequency} -20 40 0 1 0.2 0.2 {}

C {sg13g2_pr/rhigh.sym} 260 -50 0 0 {name=RS2 w=0.5e-6 l=68e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 260 -120 260 -80 {}
N 260 -20 260 20 {}
T {200 kOhm, light load
on the output} 400 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 140 -50 0 1 {name=CS2 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
N 140 -120 140 -80 {}
N 140 -20 140 20 {}
T {0.3 pF, bypasses the sense
resistor at high frequency} 20 40 0 0 0.2 0.2 {}


C {sg13g2_pr/rppd.sym} 860 -380 0 1 {name=RP1 w=1e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 860 -460 860 -410 {}
N 860 -350 860 -320 {}
C {lab_pin.sym} 860 -335 0 1 {name=l2 lab=sp1}
T {20 kOhm, 0.2 V drop
as in the loads} 680 -420 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -290 0 1 {name=MP1 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 860 -290 850 -290 {}
N 850 -290 850 -330 {}
N 850 -330 700 -330 {}
N 700 -330 700 -460 {}
N 900 -290 900 -230 {}
N 900 -230 860 -230 {}
N 860 -260 860 -140 {}
T {cmc master, 40/1 keeps the
cmc pole above 13 MHz} 680 -300 0 1 0.2 0.2 {}

N 860 -200 780 -200 {}
C {lab_wire.sym} 780 -200 0 0 {name=l3 lab=cmc}

C {sg13g2_pr/sg13_hv_nmos.sym} 880 -110 0 1 {name=MN1 l=0.8u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 860 -110 850 -110 {}
N 850 -110 850 240 {}
C {lab_pin.sym} 900 -110 0 1 {name=l4 lab=vsense}
T {12/0.8 keeps tail and drain
saturated at ss_cold} 840 -60 0 1 0.2 0.2 {}

N 860 -80 860 -40 {}
N 860 -40 1140 -40 {}
N 1140 -40 1140 -80 {}
C {lab_wire.sym} 940 -40 0 0 {name=l5 lab=es}

C {sg13g2_pr/rppd.sym} 1140 -380 0 0 {name=RP2 w=1e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1140 -460 1140 -410 {}
N 1140 -350 1140 -320 {}
C {lab_pin.sym} 1140 -335 0 0 {name=l6 lab=sp2}
T {20 kOhm, 0.2 V drop
as in the loads} 1320 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 -290 0 0 {name=MP2 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1140 -290 1150 -290 {}
N 1150 -290 1150 -330 {}
N 1150 -330 1300 -330 {}
N 1300 -330 1300 -460 {}
N 1100 -290 1100 -230 {}
N 1100 -230 1140 -230 {}
N 1140 -260 1140 -140 {}
C {lab_pin.sym} 1140 -200 0 1 {name=l7 lab=dref}
T {matches the cmc master} 1320 -300 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1120 -110 0 0 {name=MN2 l=0.8u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1140 -110 1150 -110 {}
N 1150 -110 1150 240 {}
C {lab_pin.sym} 1100 -110 0 0 {name=l8 lab=vcmref}
T {12/0.8 keeps tail and drain
saturated at ss_cold} 1160 -60 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 980 40 0 0 {name=MT l=1u w=60u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1000 -40 1000 10 {}
N 1000 70 1000 240 {}
N 1000 40 1010 40 {}
N 1010 40 1010 70 {}
N 1010 70 1000 70 {}
C {lab_pin.sym} 960 40 0 0 {name=l9 lab=nb}
T {tail 20 uA, widened for
the master's 2 um length} 1020 90 0 0 0.2 0.2 {}
