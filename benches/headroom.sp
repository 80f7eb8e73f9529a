Plevo input-pair tail headroom

.param source_noise=1
.include $ROOT/benches/fixture.inc

.param range_volts={vdd}

xchannel inp inn outp outn rsel_drive vdd iref vcmref vdd plevo_fixture
vsupply vdd 0 {vdd}
vreference vcmref 0 {vcmref}
ireference 0 iref 10u
vrange rsel_drive 0 {range_volts}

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

* Replicas of the collector clamps as the input stage draws them, 160u/1u with the n-well on vdd,
* each held at its original's source and gate voltages. The drain returns to ground through a 0 V source
* that reads its current.
eclamp_source_first clamp_source_first 0 xchannel.xdut.c1 0 1
eclamp_gate_first clamp_gate_first 0 inp 0 1
vclamp_first clamp_drain_first 0 0
xclamp_first clamp_drain_first clamp_gate_first clamp_source_first vdd sg13_hv_pmos w=160u l=1u ng=16 m=1
eclamp_source_second clamp_source_second 0 xchannel.xdut.c2 0 1
eclamp_gate_second clamp_gate_second 0 inn 0 1
vclamp_second clamp_drain_second 0 0
xclamp_second clamp_drain_second clamp_gate_second clamp_source_second vdd sg13_hv_pmos w=160u l=1u ng=16 m=1

.control
* high range
save xchannel.xdut.tail inp inn xchannel.xdut.c1 xchannel.xdut.c2 vclamp_first#branch vclamp_second#branch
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

* clamp replicas' currents at rest
meas tran clamp_first_high find i(vclamp_first) at=10u
meas tran clamp_second_high find i(vclamp_second) at=10u
let clamp_rest_high = max(clamp_first_high, clamp_second_high) * 1e9

* CMFB stack margins, for information
meas tran cmc_volts find v(xchannel.xdut.cmc) at=10u
meas tran error_source_volts find v(xchannel.xdut.xcmfb.es) at=10u
meas tran error_vdsat find @n.xerror_replica.nsg13_hv_nmos[vdss] at=10u
meas tran error_tail_vdsat find @n.xtail_replica.nsg13_hv_nmos[vdss] at=10u
let cmfb_pair_margin = (cmc_volts - error_source_volts - error_vdsat) * 1000
let cmfb_tail_margin = (error_source_volts - error_tail_vdsat) * 1000
print cmfb_pair_margin cmfb_tail_margin

* low range
alterparam range_volts=0
reset
save inp inn xchannel.xdut.c1 xchannel.xdut.c2 vclamp_first#branch vclamp_second#branch
tran 10n 10u 0 100n
meas tran base_first_low find v(inp) at=10u
meas tran base_second_low find v(inn) at=10u
meas tran collector_first_low find v(xchannel.xdut.c1) at=10u
meas tran collector_second_low find v(xchannel.xdut.c2) at=10u
let vbc_rest_low = max(base_first_low - collector_first_low, base_second_low - collector_second_low) * 1000
print vbc_rest_low

* worse clamp of both ranges
meas tran clamp_first_low find i(vclamp_first) at=10u
meas tran clamp_second_low find i(vclamp_second) at=10u
let clamp_rest_low = max(clamp_first_low, clamp_second_low) * 1e9
let clamp_rest = max(tran1.clamp_rest_high, clamp_rest_low)
print clamp_rest
.endc
.end
