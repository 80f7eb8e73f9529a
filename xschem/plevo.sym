v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -100 120 -100 {}
L 4 120 -100 120 130 {}
L 4 120 130 -120 130 {}
L 4 -120 130 -120 -100 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -20 -120 -20 {}
L 4 120 -60 140 -60 {}
L 4 120 -20 140 -20 {}
L 4 -140 20 -120 20 {}
L 4 -140 50 -120 50 {}
L 4 -140 80 -120 80 {}
L 4 -140 110 -120 110 {}
L 4 0 -120 0 -100 {}
L 4 0 130 0 150 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=inp dir=inout}
B 5 -142.5 -22.5 -137.5 -17.5 {name=inn dir=inout}
B 5 137.5 -62.5 142.5 -57.5 {name=outp dir=out}
B 5 137.5 -22.5 142.5 -17.5 {name=outn dir=out}
B 5 -142.5 17.5 -137.5 22.5 {name=rsel dir=in}
B 5 -142.5 47.5 -137.5 52.5 {name=en dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=iref dir=in}
B 5 -142.5 107.5 -137.5 112.5 {name=vcmref dir=in}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 147.5 2.5 152.5 {name=vss dir=inout}
T {inp} -115 -67 0 0 0.2 0.2 {}
T {inn} -115 -27 0 0 0.2 0.2 {}
T {outp} 115 -67 0 1 0.2 0.2 {}
T {outn} 115 -27 0 1 0.2 0.2 {}
T {rsel} -115 13 0 0 0.2 0.2 {}
T {en} -115 43 0 0 0.2 0.2 {}
T {iref} -115 73 0 0 0.2 0.2 {}
T {vcmref} -115 103 0 0 0.2 0.2 {}
T {vdd} 5 -97 0 0 0.2 0.2 {}
T {vss} 5 113 0 0 0.2 0.2 {}
T {@symname} -50 -10 0 0 0.3 0.3 {}
T {@name} 125 -115 0 0 0.2 0.2 {}
