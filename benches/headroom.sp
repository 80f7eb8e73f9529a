Plevo input-pair tail headroom

.param source_noise=1
.include $ROOT/benches/fixture.inc

xchannel inp inn outp outn rsel_drive iref vcmref vdd plevo_fixture
vsupply vdd 0 {vdd}
vreference vcmref 0 {vcmref}
ireference 0 iref 10u
vrange rsel_drive 0 {vdd}

* Replicas of the bias master and of the CMFB's error device and tail, each held at its original's
* terminal voltages by a sensing source. A device inside a drawn cell is renumbered and can't be read
* by name, while a bench device keeps its name.
emaster_bias master_gate 0 xchannel.xdut.nb 0 1
xmaster_replica master_gate master_gate 0 0 sg13_hv_nmos w=40u l=2u ng=2 m=1
eerror_gate error_gate 0 xchannel.xdut.xcmfb.vsense 0 1
eerror_drain error_drain 0 xchannel.xdut.cmc 0 1
eerror_source error_source 0 xchannel.xdut.xcmfb.es 0 1
xerror_replica error_drain error_gate error_source 0 sg13_hv_nmos w=12u l=0.8u ng=2 m=1
etail_gate tail_gate 0 xchannel.xdut.nb 0 1
xtail_replica error_source tail_gate 0 0 sg13_hv_nmos w=60u l=1u ng=4 m=1

.control
save xchannel.xdut.tail inp inn xchannel.xdut.c1 xchannel.xdut.c2
save xchannel.xdut.cmc xchannel.xdut.xcmfb.es
save @n.xmaster_replica.nsg13_hv_nmos[vdss] @n.xerror_replica.nsg13_hv_nmos[vdss] @n.xtail_replica.nsg13_hv_nmos[vdss]
tran 10n 10u 0 100n
meas tran tail_volts find v(xchannel.xdut.tail) at=10u
meas tran master_vdsat find @n.xmaster_replica.nsg13_hv_nmos[vdss] at=10u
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
meas tran error_vdsat find @n.xerror_replica.nsg13_hv_nmos[vdss] at=10u
meas tran error_tail_vdsat find @n.xtail_replica.nsg13_hv_nmos[vdss] at=10u
let cmfb_pair_margin = (cmc_volts - error_source_volts - error_vdsat) * 1000
let cmfb_tail_margin = (error_source_volts - error_tail_vdsat) * 1000
print cmfb_pair_margin cmfb_tail_margin
.endc
.end
