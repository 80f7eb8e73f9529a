Plevo differential and common-mode loop gain

* loops broken at the second-stage outputs by Middlebrook double injection

xbias iref en nb pd en_buf vdd 0 plevo_bias
xinput inp inn c1 c2 tail cmc nb en_buf vdd 0 plevo_input_stage
xsecond c1 c2 drivep driven nb rsel pd vdd 0 plevo_second_stage
xcmfb outp outn vcmref cmc nb vdd 0 plevo_cmfb
xfeedback inp inn outp outn rsel vdd 0 plevo_feedback

vprobep drivep outp dc 0 ac 0
iprobep 0 outp dc 0 ac 0
vprobem driven outn dc 0 ac 0
iprobem 0 outn dc 0 ac 0

* mixer source impedance, ADC load, range pin
rsrcp inp vcmref {rsrc}
csrcp inp vcmref {csrc}
rsrcn inn vcmref {rsrc}
csrcn inn vcmref {csrc}
cloadp outp 0 {cload}
cloadn outn 0 {cload}
rpin rsel_drive rsel {rpin}

vsupply vdd 0 {vdd}
vreference vcmref 0 {vcmref}
ireference 0 iref 10u
vrange rsel_drive 0 {vdd}
venable en 0 {vdd}

.control
set wr_singlescale
save outp outn vprobep#branch vprobem#branch

* run each range through the four injections, high range first
foreach range high low
  alter vprobep acmag=1
  alter vprobem acmag=1
  alter vprobem acphase=180
  ac dec 40 1k 1g
  wrdata loop_dm_voltage_{$range}.txt v(outp) v(outn) i(vprobep) i(vprobem)
  alter vprobep acmag=0
  alter vprobem acmag=0

  alter iprobep acmag=1
  alter iprobem acmag=1
  alter iprobem acphase=180
  ac dec 40 1k 1g
  wrdata loop_dm_current_{$range}.txt v(outp) v(outn) i(vprobep) i(vprobem)
  alter iprobep acmag=0
  alter iprobem acmag=0

  alter vprobep acmag=1
  alter vprobem acmag=1
  alter vprobem acphase=0
  ac dec 40 1k 1g
  wrdata loop_cm_voltage_{$range}.txt v(outp) v(outn) i(vprobep) i(vprobem)
  alter vprobep acmag=0
  alter vprobem acmag=0

  alter iprobep acmag=1
  alter iprobem acmag=1
  alter iprobem acphase=0
  ac dec 40 1k 1g
  wrdata loop_cm_current_{$range}.txt v(outp) v(outn) i(vprobep) i(vprobem)
  alter iprobep acmag=0
  alter iprobem acmag=0

  alter vrange dc=0
end
.endc
.end
