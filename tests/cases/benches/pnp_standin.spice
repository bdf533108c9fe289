* PNP array stand-in with a set emitter difference
.param standin_dvbe = 0.05
.subckt pnp_array_r8_dummy e0 e1 vss
v0 e0 vss 0.7
v1 e1 vss {0.7 - standin_dvbe}
.ends pnp_array_r8_dummy
