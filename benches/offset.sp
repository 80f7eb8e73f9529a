Plevo output offset

.param source_noise=1
.include $ROOT/benches/fixture.inc

xchannel inp inn outp outn rsel_drive vdd iref vcmref vdd plevo_fixture
vsupply vdd 0 {vdd}
vreference vcmref 0 {vcmref}
ireference 0 iref 10u
vrange rsel_drive 0 {vdd}

.control
save outp outn
tran 10n 5u 0 100n
let output = v(outp) - v(outn)
meas tran offset_volts find output at=5u
let vos = offset_volts * 1000
print vos
.endc
.end
