* Plevo receive channel

.subckt plevo inp inn outp outn rsel en iref vcmref vdd vss
xbias iref en nb pd en_buf vdd vss plevo_bias
xinput inp inn c1 c2 tail cmc nb en_buf vdd vss plevo_input_stage
xsecond c1 c2 outp outn nb rsel pd vdd vss plevo_second_stage
xcmfb outp outn vcmref cmc nb vdd vss plevo_cmfb
xfeedback inp inn outp outn rsel vdd vss plevo_feedback
.ends plevo
