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
C {ipin.sym} -800 160 0 0 {name=p6 lab=rsel}
C {ipin.sym} -800 -300 0 0 {name=p9 lab=pd}
C {iopin.sym} -800 -360 0 1 {name=p7 lab=vdd}
C {iopin.sym} -800 200 0 1 {name=p8 lab=vss}
N -800 -360 200 -360 {}
N -800 200 200 200 {}

N -800 -200 -240 -200 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -220 -200 0 0 {name=MP1 l=0.5u w=320u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -220 -300 0 0 {name=MSW1 l=0.45u w=200u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
N -200 -360 -200 -330 {}
N -200 -300 -190 -300 {}
N -190 -300 -190 -330 {}
N -190 -330 -200 -330 {}
C {lab_pin.sym} -240 -300 0 0 {name=l18 lab=pd}
N -200 -270 -200 -230 {}
C {lab_wire.sym} -200 -250 0 0 {name=l19 lab=sp1}
T {power-down switch, opens MP1's
source; wide, so that it drops
under 40 mV at 320 uA} -310 -330 0 1 0.2 0.2 {}
N -200 -200 -170 -200 {}
C {lab_pin.sym} -170 -200 0 1 {name=l20 lab=vdd}
N -200 -170 -200 70 {}
T {60 uA high range, 320 uA low range;
wide, so that VBC at rest stays
under 0.4 V at 320 uA at ss_cold} -190 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -220 100 0 0 {name=MN1 l=1u w=180u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
N -200 130 -200 200 {}
N -200 100 -190 100 {}
N -190 100 -190 130 {}
N -190 130 -200 130 {}
C {lab_pin.sym} -240 100 0 0 {name=l1 lab=nb}
T {base sink 60 uA, both ranges;
width centred from a run, because
the nb master is 2 um long} -190 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -320 100 0 0 {name=ML1 l=1u w=720u ng=24 m=1 model=sg13_hv_nmos spiceprefix=X}
N -300 70 -300 30 {}
N -300 130 -300 200 {}
N -300 100 -290 100 {}
N -290 100 -290 130 {}
N -290 130 -300 130 {}
C {lab_pin.sym} -340 100 0 0 {name=l7 lab=nlo}
T {low-range sink 260 uA, four
times MN1, so that the falling
output sinks 320 uA in overload} -350 150 0 1 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} -400 -140 2 1 {name=RZ1 w=2e-6 l=7.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N -400 -200 -400 -170 {}
N -400 -110 -400 -50 {}
C {lab_pin.sym} -400 -80 0 0 {name=l2 lab=z1}
T {Rz 1 kOhm, about 1/gm2
at 60 uA} -440 -160 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -400 -20 2 1 {name=CC1 model=cap_cmim w=51.5e-6 l=51.5e-6 m=1 spiceprefix=X}
N -400 10 -400 30 {}
N -400 30 -200 30 {}
C {lab_wire.sym} -260 30 0 0 {name=l3 lab=outp}
T {Cc 4 pF for
15 MHz GBW} -420 -20 0 1 0.2 0.2 {}

N -160 -105 -120 -105 {}
C {lab_pin.sym} -160 -105 0 0 {name=l9 lab=rsel}
N -120 -150 -120 -60 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -150 0 0 {name=MI1P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -80 -360 -80 -180 {}
N -80 -150 -70 -150 {}
N -70 -150 -70 -180 {}
N -70 -180 -80 -180 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 -60 0 0 {name=MI1N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -80 -120 -80 -90 {}
N -80 -30 -80 200 {}
N -80 -60 -70 -60 {}
N -70 -60 -70 -30 {}
N -70 -30 -80 -30 {}
T {rsel buffer, minimum size;
it drives two switch gates} -100 -260 0 0 0.2 0.2 {}

N -80 -105 20 -105 {}
C {lab_wire.sym} -20 -105 0 0 {name=l10 lab=low_range}
N 20 -150 20 -60 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -150 0 0 {name=MI2P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 60 -360 60 -180 {}
N 60 -150 70 -150 {}
N 70 -150 70 -180 {}
N 70 -180 60 -180 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 -60 0 0 {name=MI2N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 60 -120 60 -90 {}
N 60 -30 60 0 {}
N 60 -60 70 -60 {}
N 70 -60 70 -30 {}
N 70 -30 60 -30 {}
C {lab_pin.sym} 60 0 0 1 {name=l11 lab=vss}
N 60 -105 140 -105 {}
C {lab_pin.sym} 140 -105 0 1 {name=l12 lab=high_range}

C {sg13g2_pr/sg13_hv_nmos.sym} -40 60 0 0 {name=MS l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -60 60 0 0 {name=l13 lab=low_range}
N -20 90 -20 120 {}
C {lab_pin.sym} -20 120 0 0 {name=l14 lab=nb}
N -20 60 -10 60 {}
C {lab_pin.sym} -10 60 0 1 {name=l15 lab=vss}
N -20 30 100 30 {}
C {lab_wire.sym} 40 30 0 0 {name=l16 lab=nlo}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 60 0 0 {name=MG l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 60 0 0 {name=l17 lab=high_range}
N 100 90 100 200 {}
N 100 60 110 60 {}
N 110 60 110 90 {}
N 110 90 100 90 {}
T {MS passes nb to the low-range
sinks' gates, MG holds them
at vss in the high range; both
small, since no DC current flows} -40 130 0 0 0.2 0.2 {}

N 240 -200 480 -200 {}
C {lab_pin.sym} 480 -200 0 1 {name=l4 lab=c2}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -200 0 1 {name=MP2 l=0.5u w=320u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -300 0 1 {name=MSW2 l=0.45u w=200u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
N 200 -360 200 -330 {}
N 200 -300 190 -300 {}
N 190 -300 190 -330 {}
N 190 -330 200 -330 {}
C {lab_pin.sym} 240 -300 0 1 {name=l21 lab=pd}
N 200 -270 200 -230 {}
C {lab_wire.sym} 200 -250 0 1 {name=l22 lab=sp2}
T {power-down switch, opens MP2's
source; wide, so that it drops
under 40 mV at 320 uA} 310 -330 0 0 0.2 0.2 {}
N 200 -200 170 -200 {}
C {lab_pin.sym} 170 -200 0 0 {name=l23 lab=vdd}
N 200 -170 200 70 {}
T {60 uA high range, 320 uA low range;
wide, so that VBC at rest stays
under 0.4 V at 320 uA at ss_cold} 190 -140 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 100 0 1 {name=MN2 l=1u w=180u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
N 200 130 200 200 {}
N 200 100 190 100 {}
N 190 100 190 130 {}
N 190 130 200 130 {}
C {lab_pin.sym} 240 100 0 1 {name=l5 lab=nb}
T {base sink 60 uA, both ranges;
width centred from a run, because
the nb master is 2 um long} 190 150 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 100 0 1 {name=ML2 l=1u w=720u ng=24 m=1 model=sg13_hv_nmos spiceprefix=X}
N 300 70 300 30 {}
N 300 130 300 200 {}
N 200 200 300 200 {}
N 300 100 290 100 {}
N 290 100 290 130 {}
N 290 130 300 130 {}
C {lab_pin.sym} 340 100 0 1 {name=l8 lab=nlo}
T {low-range sink 260 uA, four
times MN2, so that the falling
output sinks 320 uA in overload} 350 150 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 400 -140 2 0 {name=RZ2 w=2e-6 l=7.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 400 -200 400 -170 {}
N 400 -110 400 -50 {}
C {lab_pin.sym} 400 -80 0 1 {name=l6 lab=z2}
T {Rz 1 kOhm, about 1/gm2
at 60 uA} 440 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -20 2 0 {name=CC2 model=cap_cmim w=51.5e-6 l=51.5e-6 m=1 spiceprefix=X}
N 400 10 400 30 {}
N 400 30 200 30 {}
N 400 30 800 30 {}
T {Cc 4 pF for
15 MHz GBW} 420 -20 0 0 0.2 0.2 {}
