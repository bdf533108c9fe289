POR brown-out map: the 1 ms ramp, then a dip to {depth} lasting {duration} and a recovery to the corner's supply

* The edges take 1 us as in dip.sp, and the run ends 0.5 ms after the recovery
vvdd vdd 0 pwl(0 0 1e-3 {vdd} 1.5e-3 {vdd} 1.501e-3 {depth} {1.501e-3 + duration} {depth}
+ {1.502e-3 + duration} {vdd} {2.002e-3 + duration} {vdd})
vvss vss 0 0
xdut vdd vss por_n por por
cpor_n por_n 0 1p
cpor por 0 1p

* trace = 1 writes vdd and por_n to trace.txt in the run folder
.param depth=1.0 duration=20e-6 trace=0 refine=1
.csparam dip_depth={depth}
.csparam dip_duration={duration}
.csparam supply={vdd}
.csparam write_trace={trace}
.csparam refinement={refine}

* Below about 0.5 V every node of the block sits on leakage, and at 85 C the default 1 uV
* tolerance took ngspice minutes to cross it, so vntol is 100 uV. The tighter reltol and gear
* keep the latch's set edge resolved: looser steps let the latch fall back in some runs
.option vntol=1e-4 reltol=1e-4 method=gear

.control
set num_threads=1

* Limit the step to 0.1 us as in dip.sp; refine divides it
let stop = 2.002m + dip_duration
let largest = 0.1u / refinement
* The run starts from rest (uic), as every source is at 0 V at t = 0. An operating point there
* can overflow the power in the kit's xhigh_po body expression on its first Newton steps
tran $&largest $&stop 0 $&largest uic

* Recovery: the rising edge starts at t_up and passes 2.3 V at t_recovered, found from the source
* itself, so that a dip that stays above 2.3 V sets no measure out of range
let t_up = 1.501m + dip_duration
let t_recovered = t_up
if dip_depth lt 2.3
  let t_recovered = t_up + 1u * (2.3 - dip_depth) / (supply - dip_depth)
end

* Asserted: por_n below 0.3 V from 2 us after the fall starts until t_recovered, as reasserted in
* dip.sp. The window's ends are read by interpolation, because the shortest dips leave only a few
* points inside it
let last = length(time) - 1
let window = (time ge 1.502m) * (time le t_recovered)
let held_max = vecmax(v(por_n) * window)
meas tran por_n_first find v(por_n) at=1.502m
meas tran por_n_recovered find v(por_n) at=t_recovered
if por_n_first gt held_max
  let held_max = por_n_first
end
if por_n_recovered gt held_max
  let held_max = por_n_recovered
end
let asserted = held_max lt 0.3

* Rising crossings of por_n through vdd/2, interpolated between the simulator's points
let half = v(por_n) - v(vdd)/2
let before = half[0,last - 1]
let after = half[1,last]
let rising = (before le 0) * (after gt 0)
let span = rising * (after - before) + (1 - rising)
let start = time[0,last - 1]
let width = time[1,last] - start
let crossing = rising * (start - width * before / span)

* Released: the last rising crossing comes after t_recovered and por_n ends above 0.9 vdd, as in
* dip.sp. The reset width runs from the end of the recovery edge to that crossing; it is negative
* when reset was not asserted again
let t_release = vecmax(crossing)
let end_ratio = v(por_n)[last] / v(vdd)[last]
let released = (t_release gt t_recovered) * (end_ratio gt 0.9)
let reset_width = t_release - (t_up + 1u)
print asserted held_max released end_ratio reset_width

if write_trace gt 0
  wrdata trace.txt v(vdd) v(por_n)
end
.endc
.end
