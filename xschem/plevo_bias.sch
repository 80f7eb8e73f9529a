v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -160 0 0 {name=p1 lab=iref}
C {opin.sym} 400 -50 0 0 {name=p2 lab=nb}
C {iopin.sym} -400 -240 0 1 {name=p3 lab=vdd}
C {iopin.sym} -400 100 0 1 {name=p4 lab=vss}
N -400 100 200 100 {}

N -400 -160 0 -160 {}
N 0 -160 0 -130 {}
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
