Bandgap start-up from rest, the supply ramped from 0 V to the corner's supply over {ramp}

* The operating point takes the DC value and the run from rest the ramp
vsup vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
xdut vdd 0 vref bandgap
cref vref 0 1p

* A guess near the operating point for the op, as in the dc bench, and a run from rest (uic)
.nodeset v(vref)=1.23 v(xdut.a)=0.65 v(xdut.b)=0.65 v(xdut.e1)=0.6 v(xdut.e2)=0.65 v(xdut.pg)=1.7 v(xdut.ld)=1.7 v(xdut.tail)=1.7 v(xdut.fa)=0.6 v(xdut.fb)=0.6 v(xdut.nsink)=1.2 v(xdut.ncasc)=1.8 v(xdut.s)=0
.option method=gear
.save v(vdd) v(vref) i(vsup)

* The ramp's length for the control section
.csparam ramp_time={ramp}

.control
set num_threads=1
let ramp = ramp_time
let t90 = 0.9 * ramp
let t_from = t90 + 100u
let t_end = ramp + 300u

* Value that vref must settle to, from the operating point at the full supply, because a core
* that rests also holds a steady vref
op
let vref_op = v(vref)
set final_value = "$&vref_op"

tran 0.1u $&t_end 0 2u uic
let final = $final_value
meas tran vref_end find v(vref) at=$&t_end
let error = abs(v(vref) - final)
meas tran worst max error from=$&t_from to=$&t_end

* An operating point that rests too gives a final value near 0 V, which is no reference
let settled = (worst <= 0.01 * final) * (final >= 1.0)
print final
print vref_end
print worst
print settled
.endc
.end
