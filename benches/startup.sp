Plevo start-up from a supply ramp

.param source_noise=1
.include $ROOT/benches/fixture.inc

* ramped channels in each range, with the references early or late, and settled references
xhigh inp1 inn1 outp1 outn1 vdd_ramp iref1 vcmref vdd_ramp plevo_fixture
xlow inp2 inn2 outp2 outn2 0 iref2 vcmref vdd_ramp plevo_fixture
xhigh_late inp3 inn3 outp3 outn3 vdd_ramp iref3 vcmref_late vdd_ramp plevo_fixture
xlow_late inp4 inn4 outp4 outn4 0 iref4 vcmref_late vdd_ramp plevo_fixture
xhigh_settled inp5 inn5 outp5 outn5 vdd iref5 vcmref vdd plevo_fixture
xlow_settled inp6 inn6 outp6 outn6 0 iref6 vcmref vdd plevo_fixture

vsupply_ramp vdd_ramp 0 pwl(0 0 10u {vdd})
vsupply vdd 0 {vdd}
vreference vcmref 0 {vcmref}
vreference_late vcmref_late 0 pwl(0 0 30u 0 40u {vcmref})
ireference1 0 iref1 10u
ireference2 0 iref2 10u
ireference3 0 iref3 pwl(0 0 30u 0 40u 10u)
ireference4 0 iref4 pwl(0 0 30u 0 40u 10u)
ireference5 0 iref5 10u
ireference6 0 iref6 10u
isignal1 inn1 inp1 dc {idc}
isignal2 inn2 inp2 dc {idc}
isignal3 inn3 inp3 dc {idc}
isignal4 inn4 inp4 dc {idc}
isignal5 inn5 inp5 dc {idc}
isignal6 inn6 inp6 dc {idc}

.control
set wr_singlescale
save outp1 outn1 outp2 outn2 outp3 outn3 outp4 outn4 outp5 outn5 outp6 outn6
save xhigh.xdut.c1 xhigh.xdut.c2 xhigh.xdut.tail xlow.xdut.c1 xlow.xdut.c2 xlow.xdut.tail
save xhigh_late.xdut.c1 xhigh_late.xdut.c2 xhigh_late.xdut.tail xlow_late.xdut.c1 xlow_late.xdut.c2 xlow_late.xdut.tail
tran 5n 61u 0 50n
wrdata startup_outputs.txt v(outp1) v(outn1) v(outp2) v(outn2) v(outp3) v(outn3) v(outp4) v(outn4) v(outp5) v(outn5) v(outp6) v(outn6)
wrdata startup_collectors.txt v(xhigh.xdut.c1) v(xhigh.xdut.c2) v(xhigh.xdut.tail) v(xlow.xdut.c1) v(xlow.xdut.c2) v(xlow.xdut.tail) v(xhigh_late.xdut.c1) v(xhigh_late.xdut.c2) v(xhigh_late.xdut.tail) v(xlow_late.xdut.c1) v(xlow_late.xdut.c2) v(xlow_late.xdut.tail)
.endc
.end
