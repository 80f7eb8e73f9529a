* Plevo I/Q pair

* two matched channels that change range on the same rsel edge
.subckt plevo_iq inp_i inn_i outp_i outn_i inp_q inn_q outp_q outn_q rsel iref_i iref_q vcmref vdd vss
xi inp_i inn_i outp_i outn_i rsel iref_i vcmref vdd vss plevo
xq inp_q inn_q outp_q outn_q rsel iref_q vcmref vdd vss plevo
.ends plevo_iq
