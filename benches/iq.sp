Plevo I/Q match

.param source_noise=1
.include $ROOT/benches/fixture_iq.inc

xpair inp_i inn_i outp_i outn_i inp_q inn_q outp_q outn_q rsel_drive vdd iref_i iref_q vcmref vdd plevo_iq_fixture
vsupply vdd 0 {vdd}
vreference vcmref 0 {vcmref}
ireference_i 0 iref_i 10u
ireference_q 0 iref_q 10u
vrange rsel_drive 0 {vdd}

* both channels driven in phase, each through its own source
isignal_i inn_i inp_i dc 0 ac 1
isignal_q inn_q inp_q dc 0 ac 1

* inputs and outputs start at the reference, as in the single channel's ac deck
.nodeset v(inp_i)={vcmref} v(inn_i)={vcmref} v(outp_i)={vcmref} v(outn_i)={vcmref}
.nodeset v(inp_q)={vcmref} v(inn_q)={vcmref} v(outp_q)={vcmref} v(outn_q)={vcmref}

* Go straight to gmin stepping for the operating point. With the range-following output stage a few
* mismatch samples on the extracted leaves found no operating point by plain Newton, nor then by the
* transient fallback, and went through with this option (design notes, Mismatch samples found no
* operating point).
.option noopiter

.control
set wr_singlescale
save outp_i outn_i outp_q outn_q

* high range
ac dec 10 100k 1meg
let zt_i = v(outp_i) - v(outn_i)
let zt_q = v(outp_q) - v(outn_q)
let gain = db(zt_i) - db(zt_q)
let phase = 180 / pi * (cph(zt_i) - cph(zt_q))
meas ac gain_high find gain at=100k
meas ac phase_high find phase at=1meg

* low range
alter vrange dc=0
ac dec 10 100k 1meg
let zt_i = v(outp_i) - v(outn_i)
let zt_q = v(outp_q) - v(outn_q)
let gain = db(zt_i) - db(zt_q)
let phase = 180 / pi * (cph(zt_i) - cph(zt_q))
meas ac gain_low find gain at=100k
meas ac phase_low find phase at=1meg

* the larger phase difference of the two ranges, with its sign
let phase_worst = ac1.phase_high
if abs(phase_low) > abs(ac1.phase_high)
  let phase_worst = phase_low
end
print phase_worst
.endc
.end
