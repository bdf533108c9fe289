Bandgap start-up from rest, the supply ramped from 0 V to the corner's supply over {ramp}

* The operating point takes the DC value and the run from rest the ramp
vsup vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
xdut vdd 0 vref bandgap
cref vref 0 1p

* No nodeset here: under uic ngspice starts the run from the nodeset's values, not from rest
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
