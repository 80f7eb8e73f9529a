Plevo supply current

.param source_noise=1
.include $ROOT/benches/fixture.inc

.param range_volts={vdd}

xchannel inp inn outp outn rsel_drive vdd iref vcmref vdd plevo_fixture
vsupply vdd 0 {vdd}
vreference vcmref 0 {vcmref}
ireference 0 iref 10u
vrange rsel_drive 0 {range_volts}
isignal inn inp dc {idc}

.control
* high range
save vsupply#branch
tran 10n 10u 0 100n
meas tran supply_amps avg i(vsupply) from=5u to=10u
let idd = -supply_amps * 1000
print idd

* low range
alterparam range_volts=0
reset
save vsupply#branch
tran 10n 10u 0 100n
meas tran supply_amps_low avg i(vsupply) from=5u to=10u
let idd_low = -supply_amps_low * 1000
print idd_low
.endc
.end
