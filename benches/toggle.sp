Plevo range toggle settling

.param source_noise=1
.include $ROOT/benches/fixture.inc

* toggled channel and two references held in one range
xtoggled inp inn outp outn rsel_toggled vdd iref_toggled vcmref vdd plevo_fixture
xhigh inph innh outph outnh vdd vdd iref_high vcmref vdd plevo_fixture
xlow inpl innl outpl outnl 0 vdd iref_low vcmref vdd plevo_fixture

vsupply vdd 0 {vdd}
vreference vcmref 0 {vcmref}
ireference_toggled 0 iref_toggled 10u
ireference_high 0 iref_high 10u
ireference_low 0 iref_low 10u
isignal_toggled inn inp dc {idc}
isignal_high innh inph dc {idc}
isignal_low innl inpl dc {idc}

* low range, up at 10 us, down at 20 us
vrange rsel_toggled 0 pwl(0 0 10u 0 {10u + tedge} {vdd} 20u {vdd} {20u + tedge} 0)

.control
set wr_singlescale
save outp outn outph outnh outpl outnl xtoggled.xdut.c1 xtoggled.xdut.c2 xtoggled.xdut.tail
tran 2n 26u 0 20n
wrdata toggle.txt v(outp,outn) v(outph,outnh) v(outpl,outnl) v(xtoggled.xdut.c1) v(xtoggled.xdut.c2) v(xtoggled.xdut.tail)
.endc
.end
