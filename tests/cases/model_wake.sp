Verilog-A model asleep and waking in the bench fixture

* known parameters, en rising at 1 us
.model plevo_card plevo_va a0=1e6 fp1=10 fp2=1e9 rf=25k cf=1p rlo=2.5k clo=0 idd=170u tau_wake=100n idd_off=5n
nmodel inp inn outp outn rsel en iref vcmref vdd 0 plevo_card
rsourcep inp vcmref 20k
csourcep inp vcmref 1p
rsourcen inn vcmref 20k
csourcen inn vcmref 1p
cloadp outp 0 2p
cloadn outn 0 2p
vsupply vdd 0 1.8
vreference vcmref 0 1.1
ireference 0 iref 10u
vrange rsel 0 1.8
venable en 0 pwl(0 0 1u 0 1.001u 1.8)
isignal inn inp dc 10u

.control
set wr_singlescale
tran 1n 7u 0 5n
wrdata OUTDIR/model_wake.txt v(outp) v(outn) v(inp) v(inn) i(vsupply) v(iref)
.endc
.end
