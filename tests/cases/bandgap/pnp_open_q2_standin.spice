* PNP array stand-in whose Q2 emitter reaches no unit
.subckt standin_cell e0 e1 e2 vss
v0 e0 vss 0.7
v1 e1 vss 0.65
.ends standin_cell
