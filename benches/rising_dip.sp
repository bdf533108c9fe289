POR dip during power-up: the supply stops at {level}, below the trip, dips to 1.0 V for 20 us, comes back to {level} and holds for 0.2 ms

* The supply rises at the corner's supply per 0.1 ms, so it reaches the level within 0.1 ms and
* the detector rests there for at least 0.2 ms before the dip at 0.3 ms
.param level=2.25
.param top = {vdd}
.param stop = {level * 0.1e-3 / top}
vvdd vdd 0 pwl(0 0 {stop} {level} 0.3m {level} 0.301m 1.0 0.321m 1.0 0.322m {level} 0.522m {level})
vvss vss 0 0
xdut vdd vss por_n por por
cpor_n por_n 0 1p
cpor por 0 1p

* Keep only the vector that the measure reads
.save v(por_n)

* Below about 0.5 V every node of the block sits on leakage, and at 85 C the default 1 uV
* tolerance took ngspice minutes to cross it, so vntol is 100 uV. The tighter reltol and gear
* keep the latch's set edge resolved
.option vntol=1e-4 reltol=1e-4 method=gear

.control
set num_threads=1
* The run starts from rest (uic), as every source is at 0 V at t = 0. The largest step is the ramp
* bench's 0.5 us. ngspice holds it over the whole run, rise included, and against a 0.1 us step it
* moved held_max by 0.85 mV at most
tran 0.1u 0.522m 0 0.5u uic

* Held: por_n below 0.3 V for the whole run, as the supply never reaches the trip
meas tran held_max max v(por_n) from=0 to=0.522m
let held = held_max lt 0.3
print held
.endc
.end
