Bandgap start-up from rest, the supply ramped from 0 V to the corner's supply over {ramp}

vsup vdd 0 pwl(0 0 {ramp} {vdd})
xdut vdd 0 vref bandgap
cref vref 0 1p

* A second copy on the full supply gives the value that vref must settle to, because a core that
* rests also holds a steady vref. Under uic ngspice starts a run from the nodeset's values, so the
* second copy starts near its operating point, and the first, with no nodeset, from rest. An
* operating point found from 0 V instead overflowed the kit's xhigh_po body expression in some
* mismatch samples, which voids the run
vsettled vdd_op 0 {vdd}
xsettled vdd_op 0 vref_op bandgap
cref_op vref_op 0 1p
.nodeset v(vref_op)=1.23 v(xsettled.a)=0.65 v(xsettled.b)=0.65 v(xsettled.e1)=0.6 v(xsettled.e2)=0.65 v(xsettled.pg)=1.7 v(xsettled.ld)=1.7 v(xsettled.tail)=1.7 v(xsettled.fa)=0.6 v(xsettled.fb)=0.6 v(xsettled.nsink)=1.2 v(xsettled.ncasc)=1.8 v(xsettled.s)=0

.option method=gear
.save v(vdd) v(vref) v(vref_op) i(vsup)

* The ramp's length for the control section, and a time point exactly where the judged window
* opens, 100 us after the supply reaches 90%, since the run takes steps of up to 5 us
.csparam ramp_time={ramp}
.param ramp_length={ramp}
vmark mark 0 pwl(0 0 {0.9 * ramp_length + 100u} 0 {0.9 * ramp_length + 100.1u} 1)

.control
set num_threads=1
let ramp = ramp_time
let t90 = 0.9 * ramp
let t_from = t90 + 100u

* A block that starts and then falls back, or relaxes slowly, shows within 2 ms
let t_end = ramp + 2m
tran 0.1u $&t_end 0 5u uic
meas tran final find v(vref_op) at=$&t_end
meas tran vref_end find v(vref) at=$&t_end
let error = abs(v(vref) - final)
meas tran worst max error from=$&t_from to=$&t_end

* A final value near 0 V is no reference
let settled = (worst <= 0.01 * final) * (final >= 1.0)
print final
print vref_end
print worst
print settled
.endc
.end
