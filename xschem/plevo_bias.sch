v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -260 0 0 {name=p1 lab=iref}
C {ipin.sym} -600 -430 0 0 {name=p5 lab=en}
C {opin.sym} 400 -50 0 0 {name=p2 lab=nb}
C {opin.sym} 400 -460 0 0 {name=p6 lab=pd}
C {opin.sym} 400 -400 0 0 {name=p7 lab=en_buf}
C {iopin.sym} -600 -560 0 1 {name=p3 lab=vdd}
C {iopin.sym} -600 100 0 1 {name=p4 lab=vss}
N -600 -560 -100 -560 {}
N -600 100 320 100 {}

N -600 -430 -440 -430 {}
N -440 -480 -440 -380 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -420 -480 0 0 {name=MI1P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -400 -560 -400 -510 {}
N -400 -480 -390 -480 {}
N -390 -480 -390 -510 {}
N -390 -510 -400 -510 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -420 -380 0 0 {name=MI1N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -400 -450 -400 -410 {}
N -400 -350 -400 -320 {}
N -400 -380 -390 -380 {}
N -390 -380 -390 -350 {}
N -390 -350 -400 -350 {}
C {lab_pin.sym} -400 -320 0 0 {name=l1 lab=vss}
T {en buffer, two inverters at
minimum size; CMOS, no DC current} -460 -620 0 0 0.2 0.2 {}

N -400 -430 -240 -430 {}
C {lab_wire.sym} -320 -430 0 0 {name=l2 lab=pd}
N -240 -480 -240 -380 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -220 -480 0 0 {name=MI2P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -200 -560 -200 -510 {}
N -200 -480 -190 -480 {}
N -190 -480 -190 -510 {}
N -190 -510 -200 -510 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -220 -380 0 0 {name=MI2N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -200 -450 -200 -410 {}
N -200 -350 -200 -320 {}
N -200 -380 -190 -380 {}
N -190 -380 -190 -350 {}
N -190 -350 -200 -350 {}
C {lab_pin.sym} -200 -320 0 0 {name=l3 lab=vss}
N -200 -430 -100 -430 {}
C {lab_pin.sym} -100 -430 0 1 {name=l4 lab=en_buf}

N -600 -260 0 -260 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 -230 0 0 {name=MSN l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -40 -230 0 0 {name=l5 lab=en_buf}
N 0 -230 20 -230 {}
C {lab_pin.sym} 20 -230 0 1 {name=l6 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -230 0 1 {name=MSP l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -230 0 1 {name=l7 lab=pd}
N 80 -230 60 -230 {}
C {lab_pin.sym} 60 -230 0 0 {name=l8 lab=vdd}
N 0 -260 80 -260 {}
N 0 -200 80 -200 {}
T {iref switch, opens in power-down
so that the reference upstream
stops; both polarities, since the
pin sits near 0.9 V} 140 -290 0 0 0.2 0.2 {}

N 0 -200 0 -130 {}
C {lab_wire.sym} 0 -170 0 0 {name=l9 lab=ir}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=R1 w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 -70 0 -30 {}
T {2 kOhm, separates
the iref pin from nb} -40 -130 0 1 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} -20 0 0 0 {name=M1 l=2u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N -40 0 -40 -50 {}
N -40 -50 0 -50 {}
N 0 30 0 100 {}
N 0 0 10 0 {}
N 10 0 10 30 {}
N 10 30 0 30 {}
T {master, 10 uA at the tail's
L and density, 4x area for
the I/Q phase match} 20 50 0 0 0.2 0.2 {}

N 0 -50 400 -50 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MD l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 320 -50 320 -30 {}
N 320 30 320 100 {}
N 320 0 330 0 {}
N 330 0 330 30 {}
N 330 30 320 30 {}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=pd}
T {holds nb and every NMOS
source's gate at vss in
power-down; small, no DC current} 350 20 0 0 0.2 0.2 {}
