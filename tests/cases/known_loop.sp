Known loop for the double-injection test

* transconductor into 100 kOhm || 10 pF, divider 10 kOhm to 10 kOhm || 1 pF back to its input
g1 d 0 b 0 1m
r1 d 0 100k
c1 d 0 10p
vprobe d x dc 0 ac 0
iprobe 0 x dc 0 ac 0
rf x b 10k
rg b 0 10k
cb b 0 1p

.control
set wr_singlescale
alter vprobe acmag=1
ac dec 10 1k 1g
wrdata OUTDIR/known_voltage.txt v(x) i(vprobe)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 10 1k 1g
wrdata OUTDIR/known_current.txt v(x) i(vprobe)
.endc
.end
