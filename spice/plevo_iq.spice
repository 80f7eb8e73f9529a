* Plevo I/Q pair

* two matched channels that change range on the same rsel edge and power down on the same en pin
.subckt plevo_iq inp_i inn_i outp_i outn_i inp_q inn_q outp_q outn_q rsel en iref_i iref_q vcmref vdd vss
xi inp_i inn_i outp_i outn_i rsel en iref_i vcmref vdd vss plevo
xq inp_q inn_q outp_q outn_q rsel en iref_q vcmref vdd vss plevo
.ends plevo_iq
