POR supply ripple: a ramp to 3.0 V, then a 200 mVpp square wave at 10 MHz for 20 us

* The ripple rides on 3.0 V whatever the corner's supply; two pulse trains of 200 periods each
* give +100 mV and -100 mV halves with 5 ns edges
vramp ramp 0 pwl(0 0 1m 3.0 1.6m 3.0)
vhigh high ramp pulse(0 0.1 1.5m 5n 5n 45n 100n 200)
vlow vdd high pulse(0 -0.1 1.50005m 5n 5n 45n 100n 200)
vvss vss 0 0
xdut vdd vss por_n por por
cpor_n por_n 0 1p
cpor por 0 1p

* Keep only the vectors that the measures read
.save v(vdd) v(por_n)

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
* 0.5 us, which ngspice holds over the whole run, ramp included. The ripple's own edges still set
* the steps through it
tran 0.1u 1.6m 0 0.5u uic

* False resets: falling crossings of por_n through vdd/2 after 1.2 ms, counted on the simulator's own points
let above = (v(por_n) - v(vdd)/2) gt 0
let last = length(time) - 1
let falls = above[0,last - 1] * (1 - above[1,last])
let late = time[1,last] gt 1.2m
let counted = falls * late
let false_resets = mean(counted) * length(counted)
print false_resets
.endc
.end
