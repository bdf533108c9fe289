* PNP array stand-in with set emitter differences against Q0
.param standin_dvbe = 0.05 standin_dq2 = 0.0
.subckt standin_cell e0 e1 e2 vss
v0 e0 vss 0.7
v1 e1 vss {0.7 - standin_dvbe}
v2 e2 vss {0.7 + standin_dq2}
.ends standin_cell
