Plevo input-pair tail headroom

.param source_noise=1
.include $ROOT/benches/fixture.inc

xchannel inp inn outp outn rsel_drive iref vcmref vdd plevo_fixture
vsupply vdd 0 {vdd}
vreference vcmref 0 {vcmref}
ireference 0 iref 10u
vrange rsel_drive 0 {vdd}

.control
save xchannel.xdut.tail inp inn @n.xchannel.xdut.xbias.xm1.nsg13_hv_nmos[vdss]
save xchannel.xdut.cmc xchannel.xdut.xcmfb.es xchannel.xdut.c1 xchannel.xdut.c2
save @n.xchannel.xdut.xcmfb.xmn1.nsg13_hv_nmos[vdss] @n.xchannel.xdut.xcmfb.xmt.nsg13_hv_nmos[vdss]
tran 10n 10u 0 100n
meas tran tail_volts find v(xchannel.xdut.tail) at=10u
meas tran master_vdsat find @n.xchannel.xdut.xbias.xm1.nsg13_hv_nmos[vdss] at=10u
meas tran base_volts find v(inp) at=10u
let tail_margin = (tail_volts - master_vdsat) * 1000
print tail_margin

* base-collector forward bias of each side at rest, for information
meas tran collector_first find v(xchannel.xdut.c1) at=10u
meas tran collector_second find v(xchannel.xdut.c2) at=10u
meas tran base_second find v(inn) at=10u
let vbc_rest = max(base_volts - collector_first, base_second - collector_second) * 1000
print vbc_rest

* CMFB stack margins, for information
meas tran cmc_volts find v(xchannel.xdut.cmc) at=10u
meas tran error_source_volts find v(xchannel.xdut.xcmfb.es) at=10u
meas tran error_vdsat find @n.xchannel.xdut.xcmfb.xmn1.nsg13_hv_nmos[vdss] at=10u
meas tran error_tail_vdsat find @n.xchannel.xdut.xcmfb.xmt.nsg13_hv_nmos[vdss] at=10u
let cmfb_pair_margin = (cmc_volts - error_source_volts - error_vdsat) * 1000
let cmfb_tail_margin = (error_source_volts - error_tail_vdsat) * 1000
print cmfb_pair_margin cmfb_tail_margin
.endc
.end
