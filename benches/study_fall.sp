POR slow fall: the 1 ms ramp, held for 1 ms, then a fall from the corner's supply to 0 V at {rate} V/s

* The run stops once vdd is down to 0.5 V
vvdd vdd 0 pwl(0 0 1e-3 {vdd} 2e-3 {vdd} {2e-3 + vdd / rate} 0)
vvss vss 0 0
xdut vdd vss por_n por por
cpor_n por_n 0 1p
cpor por 0 1p

.param rate=1000 refine=1
.csparam fall_rate={rate}
.csparam supply={vdd}
.csparam refinement={refine}

* Below about 0.5 V every node of the block sits on leakage, and at 85 C the default 1 uV
* tolerance took ngspice minutes to cross it, so vntol is 100 uV. The tighter reltol and gear
* keep the latch's set edge resolved: looser steps let the latch fall back in some runs
.option vntol=1e-4 reltol=1e-4 method=gear

.control
set num_threads=1

* Limit the step to 0.5 us; refine divides it
let stop = 2m + (supply - 0.5) / fall_rate
let largest = 0.5u / refinement
* The run starts from rest (uic), as every source is at 0 V at t = 0. An operating point there
* can overflow the power in the kit's xhigh_po body expression on its first Newton steps
tran $&largest $&stop 0 $&largest uic

* Released before: por_n above 0.9 vdd when the fall starts
meas tran por_n_before find v(por_n) at=2m
let released_before = por_n_before gt 0.9 * supply

* Falling crossings of por_n through vdd/2 after the fall starts, with the time and vdd of each
* interpolated between the simulator's points
let half = v(por_n) - v(vdd)/2
let last = length(time) - 1
let before = half[0,last - 1]
let after = half[1,last]
let falling = (before ge 0) * (after lt 0) * (time[1,last] gt 2m)
let span = falling * (before - after) + (1 - falling)
let share = falling * before / span
let crossing = time[0,last - 1] + share * (time[1,last] - time[0,last - 1])
let level = v(vdd)[0,last - 1] + share * (v(vdd)[1,last] - v(vdd)[0,last - 1])

* Asserted: por_n falls through vdd/2 after the fall starts while vdd is at least 0.8 V. Below
* that the outputs lose their drive, so a crossing there is no reset. assert_vdd is vdd at the
* first such crossing, 0 when there is none before the run ends
let first = vecmin(falling * crossing + (1 - falling) * 1)
let chosen = falling * (crossing eq first)
let assert_vdd = vecmax(chosen * level)
let asserted = assert_vdd ge 0.8
print released_before asserted assert_vdd
.endc
.end
