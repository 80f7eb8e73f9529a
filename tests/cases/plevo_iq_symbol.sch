v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {plevo_iq.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -140 -140 0 0 {name=l1 lab=inp_i}
C {lab_pin.sym} -140 -100 0 0 {name=l2 lab=inn_i}
C {lab_pin.sym} 140 -140 0 1 {name=l3 lab=outp_i}
C {lab_pin.sym} 140 -100 0 1 {name=l4 lab=outn_i}
C {lab_pin.sym} -140 -40 0 0 {name=l5 lab=inp_q}
C {lab_pin.sym} -140 0 0 0 {name=l6 lab=inn_q}
C {lab_pin.sym} 140 -40 0 1 {name=l7 lab=outp_q}
C {lab_pin.sym} 140 0 0 1 {name=l8 lab=outn_q}
C {lab_pin.sym} -140 60 0 0 {name=l9 lab=rsel}
C {lab_pin.sym} -140 90 0 0 {name=l15 lab=en}
C {lab_pin.sym} -140 120 0 0 {name=l10 lab=iref_i}
C {lab_pin.sym} -140 150 0 0 {name=l11 lab=iref_q}
C {lab_pin.sym} -140 180 0 0 {name=l12 lab=vcmref}
C {lab_pin.sym} 0 -200 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 0 230 0 0 {name=l14 lab=vss}
