Bandgap reference and supply current once settled from a 10 us supply ramp

vsup vdd 0 pwl(0 0 10u {vdd})
xdut vdd 0 vref bandgap
cref vref 0 1p

* The operating point is reached through the start-up from rest rather than by ngspice's own
* search: in about 2% of the mismatch samples Newton's first steps drove a node of the kit's
* xhigh_po chain far enough to overflow the power in its body expression (reported as an error
* although the search recovered), and the remedies tried on the search itself (gmin stepping from
* the start with a 1 TOhm shunt on every node, source stepping alone, a transient search) each
* settled on a false solution or off the settled value in some sample
.option method=gear
.save v(vref) i(vsup)

.control
set num_threads=1
tran 0.1u 300u 0 2u uic
meas tran vref find v(vref) at=300u
let supply = -i(vsup)
meas tran i_supply avg supply from=280u to=300u
print vref
print i_supply
.endc
.end
