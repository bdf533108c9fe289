POR partial recovery: the dip, but the supply comes back only to 2.2 V and holds for 0.2 ms

vvdd vdd 0 pwl(0 0 1m {vdd} 1.5m {vdd} 1.501m 1.0 1.521m 1.0 1.522m 2.2 1.722m 2.2)
vvss vss 0 0
xdut vdd vss por_n por por
cpor_n por_n 0 1p
cpor por 0 1p

* Keep only the vector that the measure reads
.save v(por_n)

* Below about 0.5 V every node of the block sits on leakage, and at 85 C the default 1 uV
* tolerance took ngspice minutes to cross it, so vntol is 100 uV. The tighter reltol and gear
* keep the latch's set edge resolved: looser steps let the latch fall back in some runs, and
* one mismatch sample stopped on a too small time step under trapezoidal integration
.option vntol=1e-4 reltol=1e-4 method=gear

.control
set num_threads=1
* The run starts from rest (uic), as every source is at 0 V at t = 0. An operating point there
* can overflow the power in the kit's xhigh_po body expression on its first Newton steps,
* which ngspice reports as an error although it recovers. The largest step is the ramp bench's
* 0.5 us. ngspice holds it over the whole run, ramp included, and against a 0.1 us step it moved
* held_max by 10 uV at most
tran 0.1u 1.722m 0 0.5u uic

* Held: por_n below 0.3 V from 2 us after the fall until the end
meas tran held_max max v(por_n) from=1.502m to=1.722m
let held = held_max lt 0.3
print held
.endc
.end
