Bandgap reference from 0 C to 85 C in 5 C steps, box-method drift

vsup vdd 0 {vdd}
xdut vdd 0 vref bandgap
cref vref 0 1p

* A guess near the operating point and a tight reltol, as in the dc bench
.nodeset v(vref)=1.23 v(xdut.a)=0.65 v(xdut.b)=0.65 v(xdut.e1)=0.6 v(xdut.e2)=0.65 v(xdut.pg)=1.7 v(xdut.ld)=1.7 v(xdut.tail)=1.7 v(xdut.fa)=0.6 v(xdut.fb)=0.6 v(xdut.nsink)=1.2 v(xdut.ncasc)=1.8 v(xdut.s)=0
.option reltol=1e-6

.control
set num_threads=1
dc temp 0 85 5
let greatest = vecmax(v(vref))
let least = vecmin(v(vref))
let tempco = (greatest - least) / (mean(v(vref)) * 85) * 1e6
print greatest
print least
print tempco
.endc
.end
