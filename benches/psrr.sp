Plevo supply rejection

.param source_noise=1
.include $ROOT/benches/fixture.inc

.param range_volts={vdd}

xchannel inp inn outp outn rsel_drive vdd iref vcmref vdd plevo_fixture
vsupply vdd 0 dc {vdd} ac 1
vreference vcmref 0 {vcmref}
ireference 0 iref 10u
vrange rsel_drive 0 {range_volts}
isignal inn inp dc {idc}

* inputs and outputs start at the reference, as on the clip bench
.nodeset v(inp)={vcmref} v(inn)={vcmref} v(outp)={vcmref} v(outn)={vcmref}

.control
* A .meas can't take the dB of a difference of two nodes, so the difference is a vector first.

* high range
save outp outn
ac dec 10 1 10meg
let supply_gain = db(v(outp) - v(outn))
meas ac psrr_high find supply_gain at=10

* low range
alterparam range_volts=0
reset
save outp outn
ac dec 10 1 10meg
let supply_gain = db(v(outp) - v(outn))
meas ac psrr_low find supply_gain at=10
.endc
.end
