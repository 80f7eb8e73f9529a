v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=inp}
C {iopin.sym} -600 -280 0 0 {name=p2 lab=inn}
C {iopin.sym} -600 -260 0 0 {name=p3 lab=outp}
C {iopin.sym} -600 -240 0 0 {name=p4 lab=outn}
C {ipin.sym} -600 -220 0 0 {name=p5 lab=rsel}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -600 -180 0 0 {name=p7 lab=vss}
C {sg13g2_pr/rppd.sym} -200 -300 0 0 {name=RF1 w=1e-6 l=97e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -330 0 0 {name=l1 lab=outp}
C {lab_pin.sym} -200 -270 0 0 {name=l2 lab=inn}
T {Rf 25 kOhm, 1 um wide for matching} -140 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -200 -150 0 0 {name=CF1 model=cap_cmim w=28.2e-6 l=28.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 -180 0 0 {name=l3 lab=inn}
C {lab_pin.sym} -200 -120 0 0 {name=l4 lab=outp}
T {Cf 1.2 pF, Rf Cf pole 5.3 MHz, top plate on the virtual ground} -140 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -200 0 0 0 {name=RLO1 w=1e-6 l=9.59e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -30 0 0 {name=l5 lab=outp}
C {lab_pin.sym} -200 30 0 0 {name=l6 lab=low1}
T {Rlo 2.53 kOhm, 2.778 kOhm less the switch at tt} -140 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 150 0 0 {name=MPS1 l=0.45u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 120 0 1 {name=l7 lab=inn}
C {lab_pin.sym} -220 150 0 0 {name=l8 lab=high_range}
C {lab_pin.sym} -180 180 0 1 {name=l9 lab=low1}
C {lab_pin.sym} -180 150 0 1 {name=l10 lab=inn}
T {about 250 Ohm at tt. Its n-well is tied to the virtual ground so that VSB is zero and the on resistance does not rise with vdd.} -140 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 300 0 0 {name=MNS1 l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 270 0 1 {name=l11 lab=low1}
C {lab_pin.sym} -220 300 0 0 {name=l12 lab=low_range}
C {lab_pin.sym} -180 330 0 1 {name=l13 lab=inn}
C {lab_pin.sym} -180 300 0 1 {name=l14 lab=vss}
T {kept small, barely on at 1.1 V, offsets part of the PMOS gate charge} -140 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -200 450 0 0 {name=CW1 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} -200 420 0 0 {name=l15 lab=inn}
C {lab_pin.sym} -200 480 0 0 {name=l16 lab=vss}
T {switch n-well to substrate 30 fF and wiring} -140 430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 -300 0 0 {name=RF2 w=1e-6 l=97e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -330 0 0 {name=l17 lab=outn}
C {lab_pin.sym} 500 -270 0 0 {name=l18 lab=inp}
T {Rf 25 kOhm, 1 um wide for matching} 560 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 -150 0 0 {name=CF2 model=cap_cmim w=28.2e-6 l=28.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -180 0 0 {name=l19 lab=inp}
C {lab_pin.sym} 500 -120 0 0 {name=l20 lab=outn}
T {Cf 1.2 pF, Rf Cf pole 5.3 MHz, top plate on the virtual ground} 560 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 0 0 0 {name=RLO2 w=1e-6 l=9.59e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -30 0 0 {name=l21 lab=outn}
C {lab_pin.sym} 500 30 0 0 {name=l22 lab=low2}
T {Rlo 2.53 kOhm, 2.778 kOhm less the switch at tt} 560 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 150 0 0 {name=MPS2 l=0.45u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 120 0 1 {name=l23 lab=inp}
C {lab_pin.sym} 480 150 0 0 {name=l24 lab=high_range}
C {lab_pin.sym} 520 180 0 1 {name=l25 lab=low2}
C {lab_pin.sym} 520 150 0 1 {name=l26 lab=inp}
T {about 250 Ohm at tt. Its n-well is tied to the virtual ground so that VSB is zero and the on resistance does not rise with vdd.} 560 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 300 0 0 {name=MNS2 l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=l27 lab=low2}
C {lab_pin.sym} 480 300 0 0 {name=l28 lab=low_range}
C {lab_pin.sym} 520 330 0 1 {name=l29 lab=inp}
C {lab_pin.sym} 520 300 0 1 {name=l30 lab=vss}
T {kept small, barely on at 1.1 V, offsets part of the PMOS gate charge} 560 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 450 0 0 {name=CW2 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 500 420 0 0 {name=l31 lab=inp}
C {lab_pin.sym} 500 480 0 0 {name=l32 lab=vss}
T {switch n-well to substrate 30 fF and wiring} 560 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -300 0 0 {name=MP1 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -330 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1280 -300 0 0 {name=l34 lab=rsel}
C {lab_pin.sym} 1320 -270 0 1 {name=l35 lab=low_range}
C {lab_pin.sym} 1320 -300 0 1 {name=l36 lab=vdd}
T {first inverter, light load on the rsel pin} 1360 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -200 0 0 {name=MN1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -230 0 1 {name=l37 lab=low_range}
C {lab_pin.sym} 1280 -200 0 0 {name=l38 lab=rsel}
C {lab_pin.sym} 1320 -170 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1320 -200 0 1 {name=l40 lab=vss}
T {first inverter, sized with the second for under 1 ns} 1360 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 0 0 0 {name=MP2 l=0.45u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1280 0 0 0 {name=l42 lab=low_range}
C {lab_pin.sym} 1320 30 0 1 {name=l43 lab=high_range}
C {lab_pin.sym} 1320 0 0 1 {name=l44 lab=vdd}
T {drives 0.4 pF of switch gates within 1 ns} 1360 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 100 0 0 {name=MN2 l=0.45u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 70 0 1 {name=l45 lab=high_range}
C {lab_pin.sym} 1280 100 0 0 {name=l46 lab=low_range}
C {lab_pin.sym} 1320 130 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1320 100 0 1 {name=l48 lab=vss}
T {turns the switches on within 1 ns} 1360 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 250 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1300 220 0 0 {name=l49 lab=high_range}
C {lab_pin.sym} 1300 280 0 0 {name=l50 lab=vss}
T {gate line to both switches} 1360 230 0 0 0.2 0.2 {}
