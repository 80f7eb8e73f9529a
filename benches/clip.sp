Plevo clipping and overload recovery

.param source_noise=1
.include $ROOT/benches/fixture.inc

* high range, with a pulse from half full scale to 12 times full scale
.param range_volts={vdd} pulse_base=4u pulse_peak=96u pulse_end=10u pulse_edge=10n

xchannel inp inn outp outn rsel_drive vdd iref vcmref vdd plevo_fixture
vsupply vdd 0 {vdd}
vreference vcmref 0 {vcmref}
ireference 0 iref 10u
vrange rsel_drive 0 {range_volts}

* inputs and outputs start at the reference: at -20 C and 1.98 V the extracted channel's
* operating point otherwise fell back to a transient one
.nodeset v(inp)={vcmref} v(inn)={vcmref} v(outp)={vcmref} v(outn)={vcmref}

* The sweeps move the dc value, and the transients follow the pwl, which starts from the same zero.
isignal inn inp dc 0 pwl(0 0 1u {pulse_base} 5u {pulse_base} {5u + pulse_edge} {pulse_peak} {pulse_end} {pulse_peak}
+ {pulse_end + pulse_edge} {pulse_base})

.control
set wr_singlescale
set probes = ( outp outn inp inn xchannel.xdut.c1 xchannel.xdut.c2 xchannel.xdut.tail @isignal[current] )

* Reset before each analysis, because ngspice seeds an operating point with the last analysis's
* solution, which left the low-range sweep in a false state at ss_hot. A reset also drops the saves.
* Negative inputs are not swept, because the channel is symmetric (design notes).

* sweep the high range
save $probes
dc isignal 0 120u 2u
wrdata clip_high.txt v(outp,outn) v(xchannel.xdut.c1) v(xchannel.xdut.c2) v(xchannel.xdut.tail) v(inp) v(inn)

* overload the high range
reset
save $probes
tran 10n 25u 0 50n
wrdata clip_recovery_high.txt @isignal[current] v(outp,outn) v(xchannel.xdut.c1) v(xchannel.xdut.c2) v(xchannel.xdut.tail) v(inp) v(inn)

* hold the high range at 8 times full scale for 30 us
* The run goes on 20 us past the release, so that a recovery of up to 15 us is still followed by the
* 5 us settled span that the measurement asks for.
alterparam pulse_peak=64u
alterparam pulse_end=35u
alterparam pulse_edge=1n
reset
save $probes
tran 10n 55u 0 50n
wrdata clip_overload_high.txt @isignal[current] v(outp,outn) v(xchannel.xdut.c1) v(xchannel.xdut.c2) v(xchannel.xdut.tail)

* switch to the low range, with a pulse to 6 times full scale
alterparam range_volts=0
alterparam pulse_base=40u
alterparam pulse_peak=480u
alterparam pulse_end=10u
alterparam pulse_edge=10n

* sweep the low range
reset
save $probes
dc isignal 0 800u 5u
wrdata clip_low.txt v(outp,outn) v(xchannel.xdut.c1) v(xchannel.xdut.c2) v(xchannel.xdut.tail) v(inp) v(inn)

* overload the low range
reset
save $probes
tran 10n 25u 0 50n
wrdata clip_recovery_low.txt @isignal[current] v(outp,outn) v(xchannel.xdut.c1) v(xchannel.xdut.c2) v(xchannel.xdut.tail) v(inp) v(inn)

* hold the low range at 8 times full scale for 30 us
alterparam pulse_peak=640u
alterparam pulse_end=35u
alterparam pulse_edge=1n
reset
save $probes
tran 10n 55u 0 50n
wrdata clip_overload_low.txt @isignal[current] v(outp,outn) v(xchannel.xdut.c1) v(xchannel.xdut.c2) v(xchannel.xdut.tail)
.endc
.end
