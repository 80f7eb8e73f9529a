Plevo I/Q pair isolation

.param source_noise=1
.include $ROOT/benches/fixture_iq.inc

* high range, I pulsed from half full scale to 12 times full scale while Q carries 4 uA
xpair inp_i inn_i outp_i outn_i inp_q inn_q outp_q outn_q vdd iref_i iref_q vcmref vdd plevo_iq_fixture
vsupply vdd 0 {vdd}
vreference vcmref 0 {vcmref}
ireference_i 0 iref_i 10u
ireference_q 0 iref_q 10u
isignal_i inn_i inp_i dc 0 pwl(0 4u 5u 4u 5.01u 96u 10u 96u 10.01u 4u)
isignal_q inn_q inp_q dc {idc}

.control
set wr_singlescale
save outp_i outn_i outp_q outn_q xpair.vcmref
+ xpair.xdut.xi.c1 xpair.xdut.xi.c2 xpair.xdut.xi.tail xpair.xdut.xq.c1 xpair.xdut.xq.c2 xpair.xdut.xq.tail
tran 10n 25u 0 20n
wrdata iq_isolation.txt v(outp_i,outn_i) v(outp_q,outn_q) v(xpair.vcmref)
+ v(xpair.xdut.xi.c1) v(xpair.xdut.xi.c2) v(xpair.xdut.xi.tail)
+ v(xpair.xdut.xq.c1) v(xpair.xdut.xq.c2) v(xpair.xdut.xq.tail)
.endc
.end
