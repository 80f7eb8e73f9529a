* Plevo I/Q pair bench fixture

.include $ROOT/benches/fixture.inc
.include $ROOT/spice/plevo_iq.spice

* pair with each channel's mixer source and ADC load, the range and enable pins driven through rpin and vcmref fed
* through the same resistance, the output resistance of the reference buffer that both channels share
.subckt plevo_iq_fixture inp_i inn_i outp_i outn_i inp_q inn_q outp_q outn_q rsel_drive en_drive iref_i iref_q
+ vcmref_drive vdd
xdut inp_i inn_i outp_i outn_i inp_q inn_q outp_q outn_q rsel en iref_i iref_q vcmref vdd 0 plevo_iq
rsrcp_i inp_i vcmref {rsrc} noisy={source_noise}
csrcp_i inp_i vcmref {csrc}
rsrcn_i inn_i vcmref {rsrc} noisy={source_noise}
csrcn_i inn_i vcmref {csrc}
rsrcp_q inp_q vcmref {rsrc} noisy={source_noise}
csrcp_q inp_q vcmref {csrc}
rsrcn_q inn_q vcmref {rsrc} noisy={source_noise}
csrcn_q inn_q vcmref {csrc}
cloadp_i outp_i 0 {cload}
cloadn_i outn_i 0 {cload}
cloadp_q outp_q 0 {cload}
cloadn_q outn_q 0 {cload}
rpin rsel_drive rsel {rpin}
ren en_drive en {rpin}
rreference vcmref_drive vcmref {rpin}
.ends plevo_iq_fixture
