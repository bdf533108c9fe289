Bandgap reference from 0 C to 85 C in 5 C steps, box-method drift

vsup vdd 0 {vdd}
xdut vdd 0 vref bandgap
cref vref 0 1p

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
