Plevo wake-up from power-down in each range, and once with rsel toggled 1 us after en rises

.param source_noise=1
.include $ROOT/benches/fixture.inc

* three waking channels and two references held on, one a range, each fed iref from a PMOS current source
xwake_high inp1 inn1 outp1 outn1 vdd en_drive iref1 vcmref vdd plevo_fixture
xwake_low inp2 inn2 outp2 outn2 0 en_drive iref2 vcmref vdd plevo_fixture
xwake_toggled inp3 inn3 outp3 outn3 rsel_toggled en_drive iref3 vcmref vdd plevo_fixture
xhigh inph innh outph outnh vdd vdd irefh vcmref vdd plevo_fixture
xlow inpl innl outpl outnl 0 vdd irefl vcmref vdd plevo_fixture

vsupply vdd 0 {vdd}
vreference vcmref 0 {vcmref}
xmaster source_gate iref_master
xsource1 iref1 source_gate vdd iref_source
xsource2 iref2 source_gate vdd iref_source
xsource3 iref3 source_gate vdd iref_source
xsourceh irefh source_gate vdd iref_source
xsourcel irefl source_gate vdd iref_source
isignal1 inn1 inp1 dc {idc}
isignal2 inn2 inp2 dc {idc}
isignal3 inn3 inp3 dc {idc}
isignalh innh inph dc {idc}
isignall innl inpl dc {idc}

* asleep from the start, en rises at 2 us; the toggled channel wakes in the low range and goes high at 3 us
venable en_drive 0 pwl(0 0 2u 0 {2u + tedge} {vdd})
vrange rsel_toggled 0 pwl(0 0 3u 0 {3u + tedge} {vdd})

* Give every node 1 TOhm to ground. Asleep, the collectors, the tail and the output devices' sources have
* no DC path but leakage, and without it no operating point was found at some corners. It passes at most
* 2 pA a node.
.option rshunt=1e12

.control
set wr_singlescale

save outp1 outn1 outp2 outn2 outp3 outn3 outph outnh outpl outnl
save xwake_high.xdut.c1 xwake_high.xdut.c2 xwake_high.xdut.tail
save xwake_low.xdut.c1 xwake_low.xdut.c2 xwake_low.xdut.tail
save xwake_toggled.xdut.c1 xwake_toggled.xdut.c2 xwake_toggled.xdut.tail
tran 2n 22.5u 0 20n
wrdata wake.txt v(outp1,outn1) v(outp2,outn2) v(outp3,outn3) v(outph,outnh) v(outpl,outnl)
+ v(xwake_high.xdut.c1) v(xwake_high.xdut.c2) v(xwake_high.xdut.tail)
+ v(xwake_low.xdut.c1) v(xwake_low.xdut.c2) v(xwake_low.xdut.tail)
+ v(xwake_toggled.xdut.c1) v(xwake_toggled.xdut.c2) v(xwake_toggled.xdut.tail)
.endc
.end
