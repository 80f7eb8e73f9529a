* The same channel as five leaves, for the channel's plevo to join
.subckt plevo_bias iref en nb pd en_buf vdd vss
X0 nb nb vss vss sg13_hv_nmos w=10u l=2u
X1 nb iref vss rppd l=7.5u w=1u
.ends plevo_bias

.subckt plevo_input_stage inp inn c1 c2 tail cmc nb en_buf vdd vss
X2 c1 inp tail vss npn13g2 nx=1
X3 c2 inn tail vss npn13g2 nx=1
X4 tail nb vss vss sg13_hv_nmos w=20u l=2u
X5 c1 cmc vdd vdd sg13_hv_pmos w=11.5u l=1u
X6 c2 cmc vdd vdd sg13_hv_pmos w=11.5u l=1u
X7 c1 nb vss vss sg13_hv_nmos w=8u l=5u
X8 c2 nb vss vss sg13_hv_nmos w=8u l=5u
.ends plevo_input_stage

* the second stage with its output pair in a subcircuit of its own
.subckt plevo_second_stage c1 c2 outp outn nb rsel pd vdd vss
X9 outp c1 vdd vdd sg13_hv_pmos w=10u l=0.5u
X10 vdd c1 outp vdd sg13_hv_pmos w=10u l=0.5u
Xright c2 outn vdd output_pair
X13 outp nb vss vss sg13_hv_nmos w=14.5u l=1u
X14 vss nb outn vss sg13_hv_nmos w=14.5u l=1u
X35 outp nlo vss vss sg13_hv_nmos w=15u l=1u
X36 vss nlo outn vss sg13_hv_nmos w=15u l=1u
X37 nlo rsel nb vss sg13_hv_nmos w=4u l=0.45u
X15 z1 c1 vss rppd l=7.4u w=2u
X16 outp z1 cap_cmim l=51.5u w=51.5u
X17 z2 c2 vss rppd
+ l=7.4u w=2u
X18 z2 outn cap_cmim l=51.5u w=51.5u
Cw0 outp vss 51f
Cw1 c1 outp 7.8f
Cw2 outn outp 1.2f
Cw3 outn vss 50f
Rfloat0 body 0 1e15
.ends plevo_second_stage

.subckt output_pair gate drain supply
X11 drain gate supply supply sg13_hv_pmos w=10u l=0.5u
X12 supply gate drain supply sg13_hv_pmos w=10u l=0.5u
.ends output_pair

.subckt plevo_cmfb outp outn vcmref cmc nb vdd vss
X19 outp vsense vss rhigh l=68u w=0.5u
X20 outp vsense cap_cmim l=14u w=14u
X21 outn vsense vss rhigh l=68u w=0.5u
X22 vsense outn cap_cmim l=14u w=14u
X23 cmc cmc vdd vdd sg13_hv_pmos w=40u l=1u
X24 cmc vsense es vss sg13_hv_nmos w=12u l=0.8u
X25 dref vcmref es vss sg13_hv_nmos w=12u l=0.8u
X26 dref dref vdd vdd sg13_hv_pmos w=40u l=1u
X27 es nb vss vss sg13_hv_nmos w=58u l=1u
.ends plevo_cmfb

.subckt plevo_feedback inp inn outp outn rsel vdd vss
X28 outp rf1 vss rppd l=48.1u w=1u
X29 rf1 inn vss rppd l=48.1u w=1u
X30 inn outp cap_cmim l=28.2u w=28.2u
X31 outn rf2 vss rppd l=48.1u w=1u
X32 rf2 inp vss rppd l=48.1u w=1u
X33 inp outn cap_cmim l=28.2u w=28.2u
X34 low rsel vdd vdd sg13_hv_pmos w=8u l=0.45u
.ends plevo_feedback
