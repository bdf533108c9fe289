Bandgap reference and supply current at the operating point

vsup vdd 0 {vdd}
xdut vdd 0 vref bandgap
cref vref 0 1p

* Newton's first steps from 0 V can drive a node of the kit's xhigh_po chain far enough to
* overflow the power in its body expression, which ngspice reports as an error although it
* recovers (about 2% of the mismatch samples), and gmin stepping with a shunt on every node
* settled on a false solution in one sample. A guess near the operating point avoids both, and
* the tighter reltol brings each run to within a microvolt of the settled value of a run from rest
.nodeset v(vref)=1.23 v(xdut.a)=0.65 v(xdut.b)=0.65 v(xdut.e1)=0.6 v(xdut.e2)=0.65 v(xdut.pg)=1.7 v(xdut.ld)=1.7 v(xdut.tail)=1.7 v(xdut.fa)=0.6 v(xdut.fb)=0.6 v(xdut.nsink)=1.2 v(xdut.ncasc)=1.8 v(xdut.s)=0
.option reltol=1e-6

.control
set num_threads=1
op
let vref = v(vref)
let i_supply = -i(vsup)
print vref
print i_supply
.endc
.end
