Plevo clipping and overload recovery

.param source_noise=1
.include $ROOT/benches/fixture.inc

xchannel inp inn outp outn rsel_drive iref vcmref vdd plevo_fixture
vsupply vdd 0 {vdd}
vreference vcmref 0 {vcmref}
ireference 0 iref 10u
vrange rsel_drive 0 {vdd}

* The sweeps move the dc value and the transients follow the pwl, which starts from the same zero.
* High range: half full scale, then 12 times full scale for 5 us, with 10 ns edges.
isignal inn inp dc 0 pwl(0 0 1u 4u 5u 4u 5.01u 96u 10u 96u 10.01u 4u)

.control
set wr_singlescale
save outp outn inp inn xchannel.xdut.c1 xchannel.xdut.c2 xchannel.xdut.tail @isignal[current]

* Each sweep starts from the zero-input operating point. The post script checks the small-signal
* transimpedance of every sweep, which a loop left in a false state would fail.

* sweep the high range both ways
dc isignal 0 120u 2u
wrdata clip_high_positive.txt v(outp,outn) v(xchannel.xdut.c1) v(xchannel.xdut.c2) v(xchannel.xdut.tail) v(inp) v(inn)
dc isignal 0 -120u -2u
wrdata clip_high_negative.txt v(outp,outn) v(xchannel.xdut.c1) v(xchannel.xdut.c2) v(xchannel.xdut.tail) v(inp) v(inn)

* overload the high range
tran 10n 25u 0 50n
wrdata clip_recovery_high.txt @isignal[current] v(outp,outn) v(xchannel.xdut.c1) v(xchannel.xdut.c2) v(xchannel.xdut.tail) v(inp) v(inn)

* switch to the low range, with a pulse of 6 times full scale
alter vrange dc=0
alter @isignal[pwl] = [ 0 0 1u 40u 5u 40u 5.01u 480u 10u 480u 10.01u 40u ]

* sweep the low range both ways
dc isignal 0 640u 5u
wrdata clip_low_positive.txt v(outp,outn) v(xchannel.xdut.c1) v(xchannel.xdut.c2) v(xchannel.xdut.tail) v(inp) v(inn)
dc isignal 0 -640u -5u
wrdata clip_low_negative.txt v(outp,outn) v(xchannel.xdut.c1) v(xchannel.xdut.c2) v(xchannel.xdut.tail) v(inp) v(inn)

* overload the low range
tran 10n 25u 0 50n
wrdata clip_recovery_low.txt @isignal[current] v(outp,outn) v(xchannel.xdut.c1) v(xchannel.xdut.c2) v(xchannel.xdut.tail) v(inp) v(inn)
.endc
.end
