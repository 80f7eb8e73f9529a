* Plevo bench fixture

.include $ROOT/spice/plevo.spice

* channel with its mixer source impedance, ADC load and range pin drive
.subckt plevo_fixture inp inn outp outn rsel_drive iref vcmref vdd
xdut inp inn outp outn rsel iref vcmref vdd 0 plevo
rsrcp inp vcmref {rsrc} noisy={source_noise}
csrcp inp vcmref {csrc}
rsrcn inn vcmref {rsrc} noisy={source_noise}
csrcn inn vcmref {csrc}
cloadp outp 0 {cload}
cloadn outn 0 {cload}
rpin rsel_drive rsel {rpin}
.ends plevo_fixture
