Plevo start-up for every order and rate of the references

.param source_noise=1
.include $ROOT/benches/fixture.inc

* ramped channels
xearly_high inp1 inn1 outp1 outn1 vdd_ramp vdd_ramp iref1 vcmref vdd_ramp plevo_fixture
xearly_low inp2 inn2 outp2 outn2 0 vdd_ramp iref2 vcmref vdd_ramp plevo_fixture
xlate_high inp3 inn3 outp3 outn3 vdd_ramp vdd_ramp iref3 vcmref_late vdd_ramp plevo_fixture
xlate_low inp4 inn4 outp4 outn4 0 vdd_ramp iref4 vcmref_late vdd_ramp plevo_fixture
xiref_first inp5 inn5 outp5 outn5 vdd_ramp vdd_ramp iref5 vcmref_last vdd_ramp plevo_fixture
xvcmref_first inp6 inn6 outp6 outn6 vdd_ramp vdd_ramp iref6 vcmref_late vdd_ramp plevo_fixture
xslow_high inp7 inn7 outp7 outn7 vdd_ramp vdd_ramp iref7 vcmref_slow vdd_ramp plevo_fixture
xslow_low inp8 inn8 outp8 outn8 0 vdd_ramp iref8 vcmref_slow vdd_ramp plevo_fixture
xstalled inp9 inn9 outp9 outn9 vdd_ramp vdd_ramp iref9 vcmref_stalled vdd_ramp plevo_fixture

* references valid at the ramp's end and en raised 5 us later
xen_late inp12 inn12 outp12 outn12 vdd_ramp en_late iref12 vcmref vdd_ramp plevo_fixture

* settled references, one a range
xsettled_high inp10 inn10 outp10 outn10 vdd vdd iref10 vcmref vdd plevo_fixture
xsettled_low inp11 inn11 outp11 outn11 0 vdd iref11 vcmref vdd plevo_fixture

* supply ramp
vsupply_ramp vdd_ramp 0 pwl(0 0 10u {vdd})
vsupply vdd 0 {vdd}

* references early, late, in either order, fast or slow, or stalled part-way
vreference vcmref 0 {vcmref}
vreference_late vcmref_late 0 pwl(0 0 20u 0 21u {vcmref})
vreference_last vcmref_last 0 pwl(0 0 40u 0 41u {vcmref})
vreference_slow vcmref_slow 0 pwl(0 0 20u 0 1.02m {vcmref})
vreference_stalled vcmref_stalled 0 pwl(0 0 20u 0 21u 0.5)
ireference1 0 iref1 10u
ireference2 0 iref2 10u
ireference3 0 iref3 pwl(0 0 20u 0 21u 10u)
ireference4 0 iref4 pwl(0 0 20u 0 21u 10u)
ireference5 0 iref5 pwl(0 0 20u 0 21u 10u)
ireference6 0 iref6 pwl(0 0 40u 0 41u 10u)
ireference7 0 iref7 pwl(0 0 20u 0 1.02m 10u)
ireference8 0 iref8 pwl(0 0 20u 0 1.02m 10u)
ireference9 0 iref9 pwl(0 0 20u 0 21u 10u)
ireference10 0 iref10 10u
ireference11 0 iref11 10u

* iref from a PMOS current source on the ramped supply, since the pin opens while en is low
xmaster source_gate iref_master
xsource12 iref12 source_gate vdd_ramp iref_source
venable en_late 0 pwl(0 0 15u 0 {15u + tedge} {vdd})

* 4 uA differential input on every channel
isignal1 inn1 inp1 dc {idc}
isignal2 inn2 inp2 dc {idc}
isignal3 inn3 inp3 dc {idc}
isignal4 inn4 inp4 dc {idc}
isignal5 inn5 inp5 dc {idc}
isignal6 inn6 inp6 dc {idc}
isignal7 inn7 inp7 dc {idc}
isignal8 inn8 inp8 dc {idc}
isignal9 inn9 inp9 dc {idc}
isignal10 inn10 inp10 dc {idc}
isignal11 inn11 inp11 dc {idc}
isignal12 inn12 inp12 dc {idc}

* A charge tolerance of 1e-16 C, not ngspice's 1e-14 C. The step control lets each charge err by the relative
* tolerance times the larger of the charge and the charge tolerance. An npn unit's junctions, a few fF at
* under a volt, hold less than 1e-14 C, so while a channel's iref ramps up from zero their allowed error was
* large beside them; the likely result was the "timestep too small" stop at -20 C and 1.98 V. With 1e-16 C
* every locked and crossed corner completes (design notes, Start-up stalled with every leaf extracted).
.option chgtol=1e-16

.control
set wr_singlescale
save outp1 outn1 outp2 outn2 outp3 outn3 outp4 outn4 outp5 outn5 outp6 outn6
save outp7 outn7 outp8 outn8 outp9 outn9 outp10 outn10 outp11 outn11
save xearly_high.xdut.c1 xearly_high.xdut.c2 xearly_high.xdut.tail
save xearly_low.xdut.c1 xearly_low.xdut.c2 xearly_low.xdut.tail
save xlate_high.xdut.c1 xlate_high.xdut.c2 xlate_high.xdut.tail
save xlate_low.xdut.c1 xlate_low.xdut.c2 xlate_low.xdut.tail
save xiref_first.xdut.c1 xiref_first.xdut.c2 xiref_first.xdut.tail
save xvcmref_first.xdut.c1 xvcmref_first.xdut.c2 xvcmref_first.xdut.tail
save xslow_high.xdut.c1 xslow_high.xdut.c2 xslow_high.xdut.tail
save xslow_low.xdut.c1 xslow_low.xdut.c2 xslow_low.xdut.tail
save xstalled.xdut.c1 xstalled.xdut.c2 xstalled.xdut.tail
save outp12 outn12 xen_late.xdut.c1 xen_late.xdut.c2 xen_late.xdut.tail
tran 5n 1.045m 0 1u
wrdata startup_outputs.txt v(outp1) v(outn1) v(outp2) v(outn2) v(outp3) v(outn3) v(outp4) v(outn4) v(outp5) v(outn5) v(outp6) v(outn6) v(outp7) v(outn7) v(outp8) v(outn8) v(outp12) v(outn12) v(outp9) v(outn9) v(outp10) v(outn10) v(outp11) v(outn11)
wrdata startup_collectors.txt v(xearly_high.xdut.c1) v(xearly_high.xdut.c2) v(xearly_high.xdut.tail) v(xearly_low.xdut.c1) v(xearly_low.xdut.c2) v(xearly_low.xdut.tail) v(xlate_high.xdut.c1) v(xlate_high.xdut.c2) v(xlate_high.xdut.tail) v(xlate_low.xdut.c1) v(xlate_low.xdut.c2) v(xlate_low.xdut.tail) v(xiref_first.xdut.c1) v(xiref_first.xdut.c2) v(xiref_first.xdut.tail) v(xvcmref_first.xdut.c1) v(xvcmref_first.xdut.c2) v(xvcmref_first.xdut.tail) v(xslow_high.xdut.c1) v(xslow_high.xdut.c2) v(xslow_high.xdut.tail) v(xslow_low.xdut.c1) v(xslow_low.xdut.c2) v(xslow_low.xdut.tail) v(xen_late.xdut.c1) v(xen_late.xdut.c2) v(xen_late.xdut.tail) v(xstalled.xdut.c1) v(xstalled.xdut.c2) v(xstalled.xdut.tail)
.endc
.end
