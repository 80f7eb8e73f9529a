Plevo power-down: supply, input and reference currents and VCE with en low, settled

.param source_noise=1
.include $ROOT/benches/fixture.inc

* channel with its mixer source network and ADC load, no signal; a zero-volt source in each input
* reads the current into the pin
xdut inp_pin inn_pin outp outn rsel en iref vcmref vdd 0 plevo
vsensep inp inp_pin 0
vsensen inn inn_pin 0
rsrcp inp vcmref {rsrc}
csrcp inp vcmref {csrc}
rsrcn inn vcmref {rsrc}
csrcn inn vcmref {csrc}
cloadp outp 0 {cload}
cloadn outn 0 {cload}
rpin rsel_drive rsel {rpin}
ren en_drive en {rpin}

vsupply vdd 0 {vdd}
vreference vcmref 0 {vcmref}
vrange rsel_drive 0 {vdd}
venable en_drive 0 0

* the reference upstream, a PMOS current source on vdd whose current counts in the supply current
xmaster source_gate iref_master
xsource iref source_gate vdd iref_source

.control
set wr_singlescale
save vsupply#branch vsensep#branch vsensen#branch vreference#branch iref outp outn inp inn
save xdut.c1 xdut.c2 xdut.tail
* every current source is off, so the operating point is the settled state; the transient confirms it
tran 10n 5u 0 100n
meas tran supply_amps avg i(vsupply) from=2u to=5u
meas tran inp_amps avg i(vsensep) from=2u to=5u
meas tran inn_amps avg i(vsensen) from=2u to=5u
meas tran reference_amps avg i(vreference) from=2u to=5u
let pd_idd = -supply_amps * 1e6
let input_p = abs(inp_amps) * 1e9
let input_n = abs(inn_amps) * 1e9
let pd_input_current = input_p
if input_n > input_p
  let pd_input_current = input_n
end
let pd_vcmref_current = abs(reference_amps) * 1e9
let vce_1 = vecmax(v(xdut.c1) - v(xdut.tail))
let vce_2 = vecmax(v(xdut.c2) - v(xdut.tail))
let vce_max = vce_1
if vce_2 > vce_1
  let vce_max = vce_2
end
meas tran iref_pin avg v(iref) from=2u to=5u
meas tran outp_rest avg v(outp) from=2u to=5u
meas tran outn_rest avg v(outn) from=2u to=5u
print pd_idd pd_input_current pd_vcmref_current vce_max
print input_p input_n iref_pin outp_rest outn_rest
.endc
.end
