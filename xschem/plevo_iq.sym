v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -180 120 -180 {}
L 4 120 -180 120 210 {}
L 4 120 210 -120 210 {}
L 4 -120 210 -120 -180 {}
L 4 -140 -140 -120 -140 {}
L 4 -140 -100 -120 -100 {}
L 4 120 -140 140 -140 {}
L 4 120 -100 140 -100 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 0 -120 0 {}
L 4 120 -40 140 -40 {}
L 4 120 0 140 0 {}
L 4 -140 60 -120 60 {}
L 4 -140 90 -120 90 {}
L 4 -140 120 -120 120 {}
L 4 -140 150 -120 150 {}
L 4 -140 180 -120 180 {}
L 4 0 -200 0 -180 {}
L 4 0 230 0 210 {}
B 5 -142.5 -142.5 -137.5 -137.5 {name=inp_i dir=inout}
B 5 -142.5 -102.5 -137.5 -97.5 {name=inn_i dir=inout}
B 5 137.5 -142.5 142.5 -137.5 {name=outp_i dir=out}
B 5 137.5 -102.5 142.5 -97.5 {name=outn_i dir=out}
B 5 -142.5 -42.5 -137.5 -37.5 {name=inp_q dir=inout}
B 5 -142.5 -2.5 -137.5 2.5 {name=inn_q dir=inout}
B 5 137.5 -42.5 142.5 -37.5 {name=outp_q dir=out}
B 5 137.5 -2.5 142.5 2.5 {name=outn_q dir=out}
B 5 -142.5 57.5 -137.5 62.5 {name=rsel dir=in}
B 5 -142.5 87.5 -137.5 92.5 {name=en dir=in}
B 5 -142.5 117.5 -137.5 122.5 {name=iref_i dir=in}
B 5 -142.5 147.5 -137.5 152.5 {name=iref_q dir=in}
B 5 -142.5 177.5 -137.5 182.5 {name=vcmref dir=in}
B 5 -2.5 -202.5 2.5 -197.5 {name=vdd dir=inout}
B 5 -2.5 227.5 2.5 232.5 {name=vss dir=inout}
T {inp_i} -115 -147 0 0 0.2 0.2 {}
T {inn_i} -115 -107 0 0 0.2 0.2 {}
T {outp_i} 115 -147 0 1 0.2 0.2 {}
T {outn_i} 115 -107 0 1 0.2 0.2 {}
T {inp_q} -115 -47 0 0 0.2 0.2 {}
T {inn_q} -115 -7 0 0 0.2 0.2 {}
T {outp_q} 115 -47 0 1 0.2 0.2 {}
T {outn_q} 115 -7 0 1 0.2 0.2 {}
T {rsel} -115 53 0 0 0.2 0.2 {}
T {en} -115 83 0 0 0.2 0.2 {}
T {iref_i} -115 113 0 0 0.2 0.2 {}
T {iref_q} -115 143 0 0 0.2 0.2 {}
T {vcmref} -115 173 0 0 0.2 0.2 {}
T {vdd} 5 -177 0 0 0.2 0.2 {}
T {vss} 5 193 0 0 0.2 0.2 {}
T {@symname} -50 -10 0 0 0.3 0.3 {}
T {@name} 125 -195 0 0 0.2 0.2 {}
