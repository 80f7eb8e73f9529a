Plevo I/Q pair wake-up from power-down in each range, both channels on the one en pin

.param source_noise=1
.include $ROOT/benches/fixture_iq.inc

* a waking pair in each range and two single-channel references held on
xpair_high inp_ih inn_ih outp_ih outn_ih inp_qh inn_qh outp_qh outn_qh vdd en_drive iref_ih iref_qh vcmref vdd plevo_iq_fixture
xpair_low inp_il inn_il outp_il outn_il inp_ql inn_ql outp_ql outn_ql 0 en_drive iref_il iref_ql vcmref vdd plevo_iq_fixture
xhigh inph innh outph outnh vdd vdd irefh vcmref vdd plevo_fixture
xlow inpl innl outpl outnl 0 vdd irefl vcmref vdd plevo_fixture

vsupply vdd 0 {vdd}
vreference vcmref 0 {vcmref}
xmaster source_gate iref_master
xsource_ih iref_ih source_gate vdd iref_source
xsource_qh iref_qh source_gate vdd iref_source
xsource_il iref_il source_gate vdd iref_source
xsource_ql iref_ql source_gate vdd iref_source
xsourceh irefh source_gate vdd iref_source
xsourcel irefl source_gate vdd iref_source
isignal_ih inn_ih inp_ih dc {idc}
isignal_qh inn_qh inp_qh dc {idc}
isignal_il inn_il inp_il dc {idc}
isignal_ql inn_ql inp_ql dc {idc}
isignalh innh inph dc {idc}
isignall innl inpl dc {idc}

* asleep from the start, en rises at 2 us
venable en_drive 0 pwl(0 0 2u 0 {2u + tedge} {vdd})

* Give every node 1 TOhm to ground. Asleep, the collectors, the tail and the output devices' sources have
* no DC path but leakage, and without it no operating point was found at some corners. It passes at most
* 2 pA a node.
.option rshunt=1e12

.control
set wr_singlescale

save outp_ih outn_ih outp_qh outn_qh outp_il outn_il outp_ql outn_ql outph outnh outpl outnl
+ xpair_high.xdut.xi.c1 xpair_high.xdut.xi.c2 xpair_high.xdut.xi.tail
+ xpair_high.xdut.xq.c1 xpair_high.xdut.xq.c2 xpair_high.xdut.xq.tail
+ xpair_low.xdut.xi.c1 xpair_low.xdut.xi.c2 xpair_low.xdut.xi.tail
+ xpair_low.xdut.xq.c1 xpair_low.xdut.xq.c2 xpair_low.xdut.xq.tail
tran 2n 22.5u 0 20n
wrdata iq_wake.txt v(outp_ih,outn_ih) v(outp_qh,outn_qh) v(outp_il,outn_il) v(outp_ql,outn_ql)
+ v(outph,outnh) v(outpl,outnl)
+ v(xpair_high.xdut.xi.c1) v(xpair_high.xdut.xi.c2) v(xpair_high.xdut.xi.tail)
+ v(xpair_high.xdut.xq.c1) v(xpair_high.xdut.xq.c2) v(xpair_high.xdut.xq.tail)
+ v(xpair_low.xdut.xi.c1) v(xpair_low.xdut.xi.c2) v(xpair_low.xdut.xi.tail)
+ v(xpair_low.xdut.xq.c1) v(xpair_low.xdut.xq.c2) v(xpair_low.xdut.xq.tail)
.endc
.end
