* Resistor array stand-in with ideal R1 and R2
.param standin_r1 = 100000
.param standin_r2 = 200000
.subckt resistor_array_w1p41_l10_r10_r20 r1a r1b r2a r2b vss
rone r1a r1b {standin_r1}
rtwo r2a r2b {standin_r2}
.ends resistor_array_w1p41_l10_r10_r20
