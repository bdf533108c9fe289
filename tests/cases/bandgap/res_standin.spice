* Resistor array stand-in with ideal R1 and R2
.param standin_r1 = 50000 standin_r2 = 510000
.subckt standin_cell r1a r1b r2a r2b vss
rone r1a r1b {standin_r1}
rtwo r2a r2b {standin_r2}
.ends standin_cell
