v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {plevo.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -140 -60 0 0 {name=l1 lab=inp}
C {lab_pin.sym} -140 -20 0 0 {name=l2 lab=inn}
C {lab_pin.sym} 140 -60 0 1 {name=l3 lab=outp}
C {lab_pin.sym} 140 -20 0 1 {name=l4 lab=outn}
C {lab_pin.sym} -140 20 0 0 {name=l5 lab=rsel}
C {lab_pin.sym} -140 50 0 0 {name=l10 lab=en}
C {lab_pin.sym} -140 80 0 0 {name=l6 lab=iref}
C {lab_pin.sym} -140 110 0 0 {name=l7 lab=vcmref}
C {lab_pin.sym} 0 -120 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 0 150 0 0 {name=l9 lab=vss}
