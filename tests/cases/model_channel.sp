Verilog-A model in the bench fixture

* known parameters, with a high gain so that the transimpedance is set by the feedback network
.model plevo_card plevo_va a0=1e6 fp1=10 fp2=1e9 rf=25k cf=1p rlo=2.5k clo=0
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
venable en 0 1.8
isignal inn inp dc 10u ac 1

.control
set wr_singlescale
op
print v(outp) v(outn)
let idd_op = -i(vsupply)
print idd_op
ac dec 10 100 1meg
wrdata OUTDIR/model_high.txt v(outp) - v(outn)
alter vrange dc=0
ac dec 10 100 1meg
wrdata OUTDIR/model_low.txt v(outp) - v(outn)
.endc
.end
