v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 -200 0 0 {name=p1 lab=c1}
C {ipin.sym} -800 -140 0 0 {name=p2 lab=c2}
C {opin.sym} 800 -40 0 0 {name=p3 lab=outp}
C {opin.sym} 800 30 0 0 {name=p4 lab=outn}
C {ipin.sym} -800 110 0 0 {name=p5 lab=nb}
C {iopin.sym} -800 -300 0 1 {name=p6 lab=vdd}
C {iopin.sym} -800 200 0 1 {name=p7 lab=vss}
N -800 -300 200 -300 {}
N -800 200 200 200 {}

N -800 -200 -240 -200 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -220 -200 0 0 {name=MP1 l=0.5u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
N -200 -300 -200 -230 {}
N -200 -200 -190 -200 {}
N -190 -200 -190 -230 {}
N -190 -230 -200 -230 {}
N -200 -170 -200 70 {}
T {gm2 1.7 mS at 150 uA; wide for a
low VSG, so the collector, at vdd
less VSG, keeps VCE at 1.62 V} -190 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -220 100 0 0 {name=MN1 l=1u w=435u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X}
N -200 130 -200 200 {}
N -200 100 -190 100 {}
N -190 100 -190 130 {}
N -190 130 -200 130 {}
C {lab_pin.sym} -240 100 0 0 {name=l1 lab=nb}
T {sink 150 uA, widened for
the master's 2 um length} -190 150 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} -400 -140 2 1 {name=RZ1 w=2e-6 l=7.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N -400 -200 -400 -170 {}
N -400 -110 -400 -50 {}
C {lab_pin.sym} -400 -80 0 0 {name=l2 lab=z1}
T {Rz 1 kOhm, above 1/gm2,
zero in left half plane} -440 -160 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -400 -20 2 1 {name=CC1 model=cap_cmim w=51.5e-6 l=51.5e-6 m=1 spiceprefix=X}
N -400 10 -400 30 {}
N -400 30 -200 30 {}
C {lab_wire.sym} -260 30 0 0 {name=l3 lab=outp}
T {Cc 4 pF for
15 MHz GBW} -420 -20 0 1 0.2 0.2 {}

N 240 -200 480 -200 {}
C {lab_pin.sym} 480 -200 0 1 {name=l4 lab=c2}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -200 0 1 {name=MP2 l=0.5u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
N 200 -300 200 -230 {}
N 200 -200 190 -200 {}
N 190 -200 190 -230 {}
N 190 -230 200 -230 {}
N 200 -170 200 70 {}
T {gm2 1.7 mS at 150 uA; wide for a
low VSG, so the collector, at vdd
less VSG, keeps VCE at 1.62 V} 190 -140 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 100 0 1 {name=MN2 l=1u w=435u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X}
N 200 130 200 200 {}
N 200 100 190 100 {}
N 190 100 190 130 {}
N 190 130 200 130 {}
C {lab_pin.sym} 240 100 0 1 {name=l5 lab=nb}
T {sink 150 uA, widened for
the master's 2 um length} 190 150 0 1 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 400 -140 2 0 {name=RZ2 w=2e-6 l=7.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 400 -200 400 -170 {}
N 400 -110 400 -50 {}
C {lab_pin.sym} 400 -80 0 1 {name=l6 lab=z2}
T {Rz 1 kOhm, above 1/gm2,
zero in left half plane} 440 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -20 2 0 {name=CC2 model=cap_cmim w=51.5e-6 l=51.5e-6 m=1 spiceprefix=X}
N 400 10 400 30 {}
N 400 30 200 30 {}
N 400 30 800 30 {}
T {Cc 4 pF for
15 MHz GBW} 420 -20 0 0 0.2 0.2 {}
