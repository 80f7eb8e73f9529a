Plevo I/Q pair range toggle settling

.param source_noise=1
.include $ROOT/benches/fixture_iq.inc

* toggled pair and two single-channel references held in one range
xpair inp_i inn_i outp_i outn_i inp_q inn_q outp_q outn_q rsel_toggled vdd iref_i iref_q vcmref vdd plevo_iq_fixture
xhigh inph innh outph outnh vdd vdd iref_high vcmref vdd plevo_fixture
xlow inpl innl outpl outnl 0 vdd iref_low vcmref vdd plevo_fixture

vsupply vdd 0 {vdd}
vreference vcmref 0 {vcmref}
ireference_i 0 iref_i 10u
ireference_q 0 iref_q 10u
ireference_high 0 iref_high 10u
ireference_low 0 iref_low 10u
isignal_i inn_i inp_i dc {idc}
isignal_q inn_q inp_q dc {idc}
isignal_high innh inph dc {idc}
isignal_low innl inpl dc {idc}

* low range, up at 10 us, down at 20 us, both channels from the one pin
vrange rsel_toggled 0 pwl(0 0 10u 0 {10u + tedge} {vdd} 20u {vdd} {20u + tedge} 0)

.control
set wr_singlescale
save outp_i outn_i outp_q outn_q outph outnh outpl outnl
+ xpair.xdut.xi.c1 xpair.xdut.xi.c2 xpair.xdut.xi.tail xpair.xdut.xq.c1 xpair.xdut.xq.c2 xpair.xdut.xq.tail
tran 2n 26u 0 20n
wrdata iq_toggle.txt v(outp_i,outn_i) v(outp_q,outn_q) v(outph,outnh) v(outpl,outnl)
+ v(xpair.xdut.xi.c1) v(xpair.xdut.xi.c2) v(xpair.xdut.xi.tail)
+ v(xpair.xdut.xq.c1) v(xpair.xdut.xq.c2) v(xpair.xdut.xq.tail)
.endc
.end
