* Plevo bench fixture

.include $ROOT/spice/plevo.spice

* channel with its mixer source impedance, ADC load, and the range and enable pins driven through rpin
.subckt plevo_fixture inp inn outp outn rsel_drive en_drive iref vcmref vdd
xdut inp inn outp outn rsel en iref vcmref vdd 0 plevo
rsrcp inp vcmref {rsrc} noisy={source_noise}
csrcp inp vcmref {csrc}
rsrcn inn vcmref {rsrc} noisy={source_noise}
csrcn inn vcmref {csrc}
cloadp outp 0 {cload}
cloadn outn 0 {cload}
rpin rsel_drive rsel {rpin}
ren en_drive en {rpin}
.ends plevo_fixture

* The reference upstream as a PMOS current source on vdd, with its own compliance, for benches in which the
* iref pin opens. Its master has a supply of its own, so that a bench's vdd carries only the output device's
* current; both are 4 um long, so that the source gives about 10 uA over the pin's range.
.subckt iref_master gate
xmaster gate gate master_supply master_supply sg13_hv_pmos w=10u l=4u ng=1 m=1
vmaster master_supply 0 {vdd}
imaster gate 0 10u
.ends iref_master

.subckt iref_source out gate vdd
xsource out gate vdd vdd sg13_hv_pmos w=10u l=4u ng=1 m=1
.ends iref_source
