v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 1500 140 0 0 {name=p1 lab=inp}
C {iopin.sym} -1500 140 0 1 {name=p2 lab=inn}
C {iopin.sym} -1500 -300 0 1 {name=p3 lab=outp}
C {iopin.sym} 1500 -300 0 0 {name=p4 lab=outn}
C {ipin.sym} -1500 -360 0 0 {name=p5 lab=rsel}
C {iopin.sym} -1500 -420 0 1 {name=p6 lab=vdd}
C {iopin.sym} -1500 320 0 1 {name=p7 lab=vss}
N -1500 -420 120 -420 {}
N -1500 320 1300 320 {}
N -1500 -300 -660 -300 {}
N -1500 140 -420 140 {}
N 1500 -300 660 -300 {}
N 1500 140 420 140 {}

C {sg13g2_pr/rppd.sym} -1200 -250 0 0 {name=RF1A w=1e-6 l=24.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -1200 -170 0 0 {name=RF1B w=1e-6 l=24.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -1200 -90 0 0 {name=RF1C w=1e-6 l=24.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -1200 -10 0 0 {name=RF1D w=1e-6 l=24.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N -1200 -300 -1200 -280 {}
N -1200 -220 -1200 -200 {}
N -1200 -140 -1200 -120 {}
N -1200 -60 -1200 -40 {}
N -1200 20 -1200 140 {}
C {lab_wire.sym} -1200 -210 0 0 {name=lrf11 lab=rf1_1}
C {lab_wire.sym} -1200 -130 0 0 {name=lrf12 lab=rf1_2}
C {lab_wire.sym} -1200 -50 0 0 {name=lrf13 lab=rf1_3}
T {Rf 25 kOhm, 1 um wide for matching, in four
1 x 24.05 um segments interleaved with RF2:
each carries its own end resistance, so four
24.05 um give 24.995 kOhm at tt, as one
1 x 97 um strip gave 24.991 kOhm} -1185 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -1000 -100 2 1 {name=CF1 model=cap_cmim w=28.2e-6 l=28.2e-6 m=1 spiceprefix=X}
N -1000 -300 -1000 -130 {}
N -1000 -70 -1000 140 {}
T {Cf 1.2 pF, Rf Cf pole 5.3 MHz,
top plate on the virtual ground} -985 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -660 -250 0 0 {name=RLO1A w=2e-6 l=9.53e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -660 -170 0 0 {name=RLO1B w=2e-6 l=9.53e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N -660 -300 -660 -280 {}
N -660 -220 -660 -200 {}
N -660 -140 -660 -80 {}
C {lab_wire.sym} -660 -210 0 0 {name=lrlo1 lab=rlo1_1}
T {Rlo 2.53 kOhm, 2.778 kOhm less the
switch at tt; 2 um wide for the I/Q match;
two 2 x 9.53 um segments interleaved with
RLO2, 2.533 kOhm at tt as one 2 x 19.34 um
strip gave 2.534 kOhm} -700 -260 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -680 -50 2 1 {name=MPS1 l=0.45u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
N -660 -20 -660 140 {}
N -660 -50 -650 -50 {}
N -650 -50 -650 -20 {}
N -650 -20 -660 -20 {}
C {lab_pin.sym} -700 -50 0 0 {name=l1 lab=high_range}
T {about 250 Ohm at tt. Its n-well
is on the virtual ground, so VSB
is zero and the on resistance
does not rise with vdd} -680 10 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -440 -50 0 0 {name=MNS1 l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -420 -80 -420 -120 {}
N -420 -120 -660 -120 {}
N -420 -20 -420 140 {}
N -420 -50 -410 -50 {}
N -410 -50 -410 0 {}
N -410 0 -300 0 {}
N -300 0 -300 320 {}
C {lab_pin.sym} -460 -50 0 0 {name=l2 lab=low_range}
C {lab_wire.sym} -540 -120 0 0 {name=l3 lab=low1}
T {kept small, barely on at 1.1 V,
offsets part of the PMOS
gate charge} -430 10 0 1 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 1200 -250 0 1 {name=RF2A w=1e-6 l=24.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1200 -170 0 1 {name=RF2B w=1e-6 l=24.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1200 -90 0 1 {name=RF2C w=1e-6 l=24.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1200 -10 0 1 {name=RF2D w=1e-6 l=24.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1200 -300 1200 -280 {}
N 1200 -220 1200 -200 {}
N 1200 -140 1200 -120 {}
N 1200 -60 1200 -40 {}
N 1200 20 1200 140 {}
C {lab_wire.sym} 1200 -210 0 1 {name=lrf21 lab=rf2_1}
C {lab_wire.sym} 1200 -130 0 1 {name=lrf22 lab=rf2_2}
C {lab_wire.sym} 1200 -50 0 1 {name=lrf23 lab=rf2_3}
T {Rf 25 kOhm, 1 um wide for matching, in four
1 x 24.05 um segments interleaved with RF1:
each carries its own end resistance, so four
24.05 um give 24.995 kOhm at tt, as one
1 x 97 um strip gave 24.991 kOhm} 1185 40 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -100 2 0 {name=CF2 model=cap_cmim w=28.2e-6 l=28.2e-6 m=1 spiceprefix=X}
N 1000 -300 1000 -130 {}
N 1000 -70 1000 140 {}
T {Cf 1.2 pF, Rf Cf pole 5.3 MHz,
top plate on the virtual ground} 985 -50 0 1 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 660 -250 0 1 {name=RLO2A w=2e-6 l=9.53e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 660 -170 0 1 {name=RLO2B w=2e-6 l=9.53e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 660 -300 660 -280 {}
N 660 -220 660 -200 {}
N 660 -140 660 -80 {}
C {lab_wire.sym} 660 -210 0 1 {name=lrlo2 lab=rlo2_1}
T {Rlo 2.53 kOhm, 2.778 kOhm less the
switch at tt; 2 um wide for the I/Q match;
two 2 x 9.53 um segments interleaved with
RLO1, 2.533 kOhm at tt as one 2 x 19.34 um
strip gave 2.534 kOhm} 700 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 -50 2 0 {name=MPS2 l=0.45u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
N 660 -20 660 140 {}
N 660 -50 650 -50 {}
N 650 -50 650 -20 {}
N 650 -20 660 -20 {}
C {lab_pin.sym} 700 -50 0 1 {name=l4 lab=high_range}
T {about 250 Ohm at tt. Its n-well
is on the virtual ground, so VSB
is zero and the on resistance
does not rise with vdd} 680 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 -50 0 1 {name=MNS2 l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 420 -80 420 -120 {}
N 420 -120 660 -120 {}
N 420 -20 420 140 {}
N 420 -50 410 -50 {}
N 410 -50 410 0 {}
N 410 0 300 0 {}
N 300 0 300 320 {}
C {lab_pin.sym} 460 -50 0 1 {name=l5 lab=low_range}
C {lab_wire.sym} 540 -120 0 1 {name=l6 lab=low2}
T {kept small, barely on at 1.1 V,
offsets part of the PMOS
gate charge} 430 10 0 0 0.2 0.2 {}

N -1500 -360 -200 -360 {}
N -200 -360 -200 -280 {}
N -200 -280 -160 -280 {}
N -160 -340 -160 -220 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -140 -340 0 0 {name=MP1 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -120 -420 -120 -370 {}
N -120 -340 -110 -340 {}
N -110 -340 -110 -370 {}
N -110 -370 -120 -370 {}
N -120 -310 -120 -250 {}
T {first inverter,
light load on the rsel pin} -210 -350 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -140 -220 0 0 {name=MN1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -120 -190 -120 320 {}
N -120 -220 -110 -220 {}
N -110 -220 -110 -190 {}
N -110 -190 -120 -190 {}
T {first inverter, sized with
the second for under 1 ns} -110 -170 0 0 0.2 0.2 {}

N -120 -280 80 -280 {}
C {lab_wire.sym} 20 -280 0 0 {name=l7 lab=low_range}
N 80 -340 80 -220 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -340 0 0 {name=MP2 l=0.45u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 120 -420 120 -370 {}
N 120 -340 130 -340 {}
N 130 -340 130 -370 {}
N 130 -370 120 -370 {}
N 120 -310 120 -250 {}
T {drives 0.4 pF of switch
gates within 1 ns} 220 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -220 0 0 {name=MN2 l=0.45u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 120 -190 120 320 {}
N 120 -220 130 -220 {}
N 130 -220 130 -190 {}
N 130 -190 120 -190 {}
T {turns the switches on
within 1 ns} 130 -165 0 0 0.2 0.2 {}

N 120 -280 260 -280 {}
C {lab_wire.sym} 240 -280 0 0 {name=l8 lab=high_range}

C {sg13g2_pr/npn13G2.sym} -60 230 0 0 {name=QC1 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
N -80 230 -80 200 {}
N -80 200 -40 200 {}
N -40 200 -40 170 {}
C {lab_pin.sym} -40 170 0 0 {name=l9 lab=inn}
N -40 260 -40 290 {}
C {lab_pin.sym} -40 290 0 0 {name=l10 lab=inp}
C {sg13g2_pr/npn13G2.sym} 60 230 0 1 {name=QC2 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
N 80 230 80 200 {}
N 80 200 40 200 {}
N 40 200 40 170 {}
C {lab_pin.sym} 40 170 0 1 {name=l11 lab=inp}
N 40 260 40 290 {}
C {lab_pin.sym} 40 290 0 1 {name=l12 lab=inn}
N -40 230 40 230 {}
N 0 230 0 320 {}
T {input clamp, one npn unit each way, off at
the virtual ground. In overload it holds the
bases within a VBE of each other, so the high
range keeps its sign and the input pair's
emitter-base junction is not reverse-biased} -200 340 0 0 0.2 0.2 {}
