Plevo input-referred current noise

* source resistance noiseless, so only the channel's own noise is referred to the input
.param source_noise=0
.include $ROOT/benches/fixture.inc

xchannel inp inn outp outn rsel_drive vdd iref vcmref vdd plevo_fixture
vsupply vdd 0 {vdd}
vreference vcmref 0 {vcmref}
ireference 0 iref 10u
vrange rsel_drive 0 {vdd}
isignal inn inp dc 0 ac 1

* lone rppd of the feedback resistor's size and an ideal resistor, to show that the kit's rppd makes thermal noise
xrcheck rcheck 0 0 rppd w=1u l=96.5u m=1 b=0
icheck 0 rcheck dc 1u ac 1
rideal rideal 0 25k
iideal 0 rideal dc 1u ac 1

.control
noise v(outp,outn) isignal lin 1 1k 1k
let in_1k = inoise_spectrum * 1e12
print in_1k

* rppd noise over sqrt(R), against the ideal resistor's at the same temperature
op
let rcheck_ohm = v(rcheck) / 1u
set rcheck_value = $&rcheck_ohm
noise v(rcheck) icheck lin 1 1k 1k
let rppd_density = onoise_spectrum / sqrt($rcheck_value)
set rppd_value = $&rppd_density
noise v(rideal) iideal lin 1 1k 1k
let rppd_thermal_ratio = $rppd_value / (onoise_spectrum / sqrt(25k))
print rppd_thermal_ratio

* Sweep each range's input-referred spectrum, high range first. A swept noise run leaves its
* integrated plot current, so step back to the spectrum before writing it.
set wr_singlescale
noise v(outp,outn) isignal dec 10 1 10meg
setplot previous
wrdata noise_high.txt inoise_spectrum
alter vrange dc=0
noise v(outp,outn) isignal dec 10 1 10meg
setplot previous
wrdata noise_low.txt inoise_spectrum
.endc
.end
