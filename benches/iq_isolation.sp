Plevo I/Q pair isolation

.param source_noise=1
.include $ROOT/benches/fixture_iq.inc

* high range first, I pulsed from half full scale to 12 times full scale while Q carries 4 uA
.param range_volts={vdd} pulse_base=4u pulse_peak=96u

xpair inp_i inn_i outp_i outn_i inp_q inn_q outp_q outn_q rsel_drive vdd iref_i iref_q vcmref vdd plevo_iq_fixture
vsupply vdd 0 {vdd}
vreference vcmref 0 {vcmref}
ireference_i 0 iref_i 10u
ireference_q 0 iref_q 10u
vrange rsel_drive 0 {range_volts}
isignal_i inn_i inp_i dc 0 pwl(0 {pulse_base} 5u {pulse_base} 5.01u {pulse_peak} 10u {pulse_peak} 10.01u {pulse_base})
isignal_q inn_q inp_q dc {idc}

.control
set wr_singlescale
set probes = ( outp_i outn_i outp_q outn_q xpair.vcmref xpair.xdut.xi.c1 xpair.xdut.xi.c2 xpair.xdut.xi.tail
+ xpair.xdut.xq.c1 xpair.xdut.xq.c2 xpair.xdut.xq.tail )

* overload I in the high range
save $probes
tran 10n 25u 0 20n
wrdata iq_isolation_high.txt v(outp_i,outn_i) v(outp_q,outn_q) v(xpair.vcmref)
+ v(xpair.xdut.xi.c1) v(xpair.xdut.xi.c2) v(xpair.xdut.xi.tail)
+ v(xpair.xdut.xq.c1) v(xpair.xdut.xq.c2) v(xpair.xdut.xq.tail)

* switch to the low range, with a pulse from 40 uA to 960 uA
alterparam range_volts=0
alterparam pulse_base=40u
alterparam pulse_peak=960u

* overload I in the low range
reset
save $probes
tran 10n 25u 0 20n
wrdata iq_isolation_low.txt v(outp_i,outn_i) v(outp_q,outn_q) v(xpair.vcmref)
+ v(xpair.xdut.xi.c1) v(xpair.xdut.xi.c2) v(xpair.xdut.xi.tail)
+ v(xpair.xdut.xq.c1) v(xpair.xdut.xq.c2) v(xpair.xdut.xq.tail)
.endc
.end
