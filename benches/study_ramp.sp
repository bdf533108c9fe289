POR supply ramp from 0 V to the corner's supply over {rise}, held for 1 ms

vvdd vdd 0 pwl(0 0 {rise} {vdd} {rise + 1e-3} {vdd})
vvss vss 0 0
xdut vdd vss por_n por por
cpor_n por_n 0 1p
cpor por 0 1p

* trace = 1 writes vdd and por_n to trace.txt in the run folder
.param rise=1e-3 trace=0 refine=1
.csparam rise_time={rise}
.csparam supply={vdd}
.csparam write_trace={trace}
.csparam refinement={refine}

* Below about 0.5 V every node of the block sits on leakage, and at 85 C the default 1 uV
* tolerance took ngspice minutes to cross it, so vntol is 100 uV. The tighter reltol and gear
* keep the latch's set edge resolved: looser steps let the latch fall back in some runs
.option vntol=1e-4 reltol=1e-4 method=gear

.control
set num_threads=1

* Limit the step to 1/20000 of the ramp, and to 50 ns at the shorter ramps. With M13's gate on
* n2 the latch rested half set while det_out rose slowly, and at 1/2000 the 10 ms ramp at tt and
* 27 C released 600 mV early on the schematic, as coarse steps knocked it over. refine divides
* the limit, to check that a figure has converged
let stop = rise_time + 1m
let largest = rise_time / 20000
if largest lt 50n
  let largest = 50n
end
let largest = largest / refinement
let print_step = largest / 10
* The run starts from rest (uic), as every source is at 0 V at t = 0. An operating point there
* can overflow the power in the kit's xhigh_po body expression on its first Newton steps
tran $&print_step $&stop 0 $&largest uic

* Held: por_n below 0.3 V until vdd passes 2.3 V on the ramp
let t_passed = rise_time * 2.3 / supply
meas tran held_max max v(por_n) from=0 to=t_passed
let held = held_max lt 0.3

* Rising crossings of por_n through vdd/2, interpolated between the simulator's points, so no
* measure fails on a ramp that never releases
let half = v(por_n) - v(vdd)/2
let last = length(time) - 1
let before = half[0,last - 1]
let after = half[1,last]
let rising = (before le 0) * (after gt 0)
let span = rising * (after - before) + (1 - rising)
let start = time[0,last - 1]
let width = time[1,last] - start
let crossing = rising * (start - width * before / span)

* Trip: vdd at the last rising crossing before the ramp ends, 0 when por_n is still low then
let during = crossing * (crossing le rise_time)
let t_trip = vecmax(during)
let trip_rise = supply * t_trip / rise_time

* Released: por_n ends above 0.9 vdd; the delay runs from the end of the ramp to the last rising
* crossing and is negative for a release during the ramp
let t_release = vecmax(crossing)
let end_por_n = v(por_n)[last]
let end_vdd = v(vdd)[last]
let end_ratio = end_por_n / end_vdd
let released = end_ratio gt 0.9
let release_delay = t_release - rise_time
print held held_max trip_rise released end_ratio t_release release_delay

if write_trace gt 0
  wrdata trace.txt v(vdd) v(por_n)
end
.endc
.end
