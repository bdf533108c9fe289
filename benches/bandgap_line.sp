Bandgap reference at a 3.0 V and a 3.6 V supply

vsup vdd 0 {vdd}
xdut vdd 0 vref bandgap
cref vref 0 1p

.control
set num_threads=1
dc vsup 3.0 3.6 0.6
let vref_low = v(vref)[0]
let vref_high = v(vref)[1]
let line_reg = abs(vref_high - vref_low)
print vref_low
print vref_high
print line_reg
.endc
.end
