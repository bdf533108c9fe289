Resistor array R2 over R1 at equal currents

* Bias
vss vss 0 0
ir1 0 r1a 1u
ir2 0 r2a 1u
vsense1 r1b 0 0
vsense2 r2b 0 0
xdut r1a r1b r2a r2b vss resistor_array_w1p41_l10_r10_r20

.control
set num_threads=1
op
let r1 = v(r1a) / i(vsense1)
let r2 = v(r2a) / i(vsense2)
* units in R1 and R2
let ratio = (r2 / r1) / (20 / 10)
print r1
print r2
print ratio
.endc
.end
