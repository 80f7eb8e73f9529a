Plevo transimpedance and bandwidth

.param source_noise=1
.include $ROOT/benches/fixture.inc

xchannel inp inn outp outn rsel_drive vdd iref vcmref vdd plevo_fixture
vsupply vdd 0 {vdd}
vreference vcmref 0 {vcmref}
ireference 0 iref 10u
vrange rsel_drive 0 {vdd}
isignal inn inp dc 0 ac 1

* inputs and outputs start at the reference: at -20 C and 1.98 V the extracted channel's
* operating point otherwise fell back to a transient one
.nodeset v(inp)={vcmref} v(inn)={vcmref} v(outp)={vcmref} v(outn)={vcmref}

* Go straight to gmin stepping for the operating point. With the range-following output stage a few
* mismatch samples on the extracted leaves found no operating point by plain Newton, nor then by the
* transient fallback, and went through with this option (design notes, Mismatch samples found no
* operating point).
.option noopiter

.control
set wr_singlescale
save outp outn

* high range
ac dec 40 1k 200meg
let zt_db = db(v(outp) - v(outn))
meas ac zt_pass_db find zt_db at=10k
meas ac zt_100k_db find zt_db at=100k
let bw_edge = zt_pass_db - 3
meas ac bw_hz when zt_db=bw_edge fall=1
wrdata zt_high.txt v(outp,outn)
let zt_high_err = zt_100k_db - db(50k)
let bw_high = bw_hz / 1e6
print zt_high_err bw_high
let zt_degrees = 180 / pi * cph(v(outp) - v(outn))
meas ac phase_high find zt_degrees at=1meg
let pass_high = abs(zt_high_err) le 1.5 and bw_high ge 2

* low range
alter vrange dc=0
ac dec 40 1k 200meg
let zt_db = db(v(outp) - v(outn))
meas ac zt_pass_db find zt_db at=10k
meas ac zt_100k_db find zt_db at=100k
let bw_edge = zt_pass_db - 3
meas ac bw_hz when zt_db=bw_edge fall=1
wrdata zt_low.txt v(outp,outn)
let zt_low_err = zt_100k_db - db(5k)
let bw_low = bw_hz / 1e6
print zt_low_err bw_low
let zt_degrees = 180 / pi * cph(v(outp) - v(outn))
meas ac phase_low find zt_degrees at=1meg
let pass_low = abs(zt_low_err) le 1.5 and bw_low ge 2

* Monte Carlo flag of the transimpedance and bandwidth rows
let pass = ac1.pass_high and pass_low
print pass
.endc
.end
