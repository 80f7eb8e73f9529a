* Flat channel whose outn has no Miller capacitor
.subckt plevo inp inn outp outn rsel en iref vcmref vdd vss
* bias
X0 nb nb vss vss sg13_hv_nmos w=10u l=2u
X1 nb iref vss rppd l=7.5u w=1u
* input stage
X2 c1 inp tail vss npn13g2 nx=1
X3 c2 inn tail vss npn13g2 nx=1
X4 tail nb vss vss sg13_hv_nmos w=20u l=2u
X5 c1 cmc vdd vdd sg13_hv_pmos w=11.5u l=1u
X6 c2 cmc vdd vdd sg13_hv_pmos w=11.5u l=1u
X7 c1 nb vss vss sg13_hv_nmos w=8u l=5u
X8 c2 nb vss vss sg13_hv_nmos w=8u l=5u
* second stage, with drains and plates either way round
X9 outp c1 vdd vdd sg13_hv_pmos w=10u l=0.5u
X10 vdd c1 outp vdd sg13_hv_pmos w=10u l=0.5u
X11 outn c2 vdd vdd sg13_hv_pmos w=10u l=0.5u
X12 vdd c2 outn vdd sg13_hv_pmos w=10u l=0.5u
X13 outp nb vss vss sg13_hv_nmos w=14.5u l=1u
X14 vss nb outn vss sg13_hv_nmos w=14.5u l=1u
X35 outp xsecond_nlo vss vss sg13_hv_nmos w=15u l=1u
X36 vss xsecond_nlo outn vss sg13_hv_nmos w=15u l=1u
X15 xsecond_z1 c1 vss rppd l=7.4u w=2u
X16 outp xsecond_z1 cap_cmim l=51.5u w=51.5u
X17 xsecond_z2 c2 vss rppd l=7.4u w=2u
Cw0 outp vss 51f
Cw1 c1 outp 7.8f
Cw2 outn outp 1.2f
Cw3 outn vss 50f
Rfloat0 xsecond_body 0 1e15
* common-mode feedback
X19 outp xcmfb_vsense vss rhigh l=68u w=0.5u
X20 outp xcmfb_vsense cap_cmim l=14u w=14u
X21 outn xcmfb_vsense vss rhigh l=68u w=0.5u
X22 xcmfb_vsense outn cap_cmim l=14u w=14u
X23 cmc cmc vdd vdd sg13_hv_pmos w=40u l=1u
X24 cmc xcmfb_vsense xcmfb_es vss sg13_hv_nmos w=12u l=0.8u
X25 xcmfb_dref vcmref xcmfb_es vss sg13_hv_nmos w=12u l=0.8u
X26 xcmfb_dref xcmfb_dref vdd vdd sg13_hv_pmos w=40u l=1u
X27 xcmfb_es nb vss vss sg13_hv_nmos w=58u l=1u
* feedback
X28 outp xfeedback_rf1 vss rppd l=48.1u w=1u
X29 xfeedback_rf1 inn vss rppd l=48.1u w=1u
X30 inn outp cap_cmim l=28.2u w=28.2u
X31 outn xfeedback_rf2 vss rppd l=48.1u w=1u
X32 xfeedback_rf2 inp vss rppd l=48.1u w=1u
X33 inp outn cap_cmim l=28.2u w=28.2u
X34 xfeedback_low rsel vdd vdd sg13_hv_pmos w=8u l=0.45u
.ends plevo
