Plevo 20 kHz tone in both ranges

.param source_noise=1
.include $ROOT/benches/fixture.inc

xhigh inph innh outph outnh vdd vdd irefh vcmref vdd plevo_fixture
xlow inpl innl outpl outnl 0 vdd irefl vcmref vdd plevo_fixture
vsupply vdd 0 {vdd}
vreference vcmref 0 {vcmref}
ireference_high 0 irefh 10u
ireference_low 0 irefl 10u
isignal_high innh inph dc 0 sin(0 {iamp} {ftone})
isignal_low innl inpl dc 0 sin(0 {iamp} {ftone})

.tran 20n {3 / ftone} {1 / ftone} 20n

.control
* settle one period, then keep two on a uniform grid
set wr_singlescale
save outph outnh outpl outnl
run
linearize v(outph) v(outnh) v(outpl) v(outnl)
wrdata tone.txt v(outph,outnh) v(outpl,outnl)
.endc
.end
