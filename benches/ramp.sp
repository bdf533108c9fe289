POR supply ramp from 0 V to the corner's supply in 1 ms, held for 1 ms

vvdd vdd 0 pwl(0 0 1m {vdd} 2m {vdd})
vvss vss 0 0
xdut vdd vss por_n por por
cpor_n por_n 0 1p
cpor por 0 1p

* Below about 0.5 V every node of the block sits on leakage, and at 85 C the default 1 uV
* tolerance took ngspice minutes to cross it, so vntol is 100 uV. The tighter reltol and gear
* keep the latch's set edge resolved: looser steps let the latch fall back in some runs, and
* one mismatch sample stopped on a too small time step under trapezoidal integration
.option vntol=1e-4 reltol=1e-4 method=gear

* Keep only the vectors that the measures read. A save command in the control section made
* ngspice crash on a netlist that failed to parse, where .save lets it report the error
.save v(vdd) v(por_n) i(vvdd) v(xdut.ve)

.control
set num_threads=1
* The 50 ns print step is the grid that linearize uses below; 0.5 us stays the largest step
* The run starts from rest (uic), as every source is at 0 V at t = 0. An operating point there
* can overflow the power in the kit's xhigh_po body expression on its first Newton steps,
* which ngspice reports as an error although it recovers
tran 0.05u 2m 0 0.5u uic

* Trip: vdd at the last rising crossing of por_n through vdd/2 during the ramp
let half = v(por_n) - v(vdd)/2
meas tran t_release when half=0 rise=last to=1m
meas tran trip_rise find v(vdd) at=t_release

* Steady current: mean supply current over the last 0.5 ms
let supply = -i(vvdd)
meas tran i_steady avg supply from=1.5m to=2m

* Physical: from the last release to the end, ve at most 0.1 V above vdd and a mean supply
* current of zero or more. One mismatch sample at sf and 0 C settled on a false solution of the
* kit's xhigh_po model, with ve at 4.81 V and 3.94 mA flowing back into the supply. The span
* opens at the release because ve drains through M0 above vdd during a fall. A run that never
* releases fails t_settled and is void, as there is no span to judge
meas tran t_settled when half=0 rise=last
let excess = v(xdut.ve) - v(vdd)
meas tran ve_excess max excess from=t_settled to=2m
meas tran i_after avg supply from=t_settled to=2m
let physical = (ve_excess le 0.1) * (i_after ge 0)
print physical

* Peak detection current: largest 1 us average before por_n passes 0.1 vdd, so the output edge is left out
let tenth = v(por_n) - v(vdd)/10
meas tran t_tenth when tenth=0 rise=last to=1m
* The charge is integrated on the simulator's own points, so a short pulse counts in full, and then
* put on an even grid; linearize opens a plot of its own, so the cut-off travels in a variable
let charge = integ(supply)
set cutoff = $&t_tenth

* Measure the window that ends at the cut-off itself on the simulator's points. The grid's last
* window can end up to 50 ns early, and the latch's set edge falls in those 50 ns
let opens = t_tenth - 1e-6
meas tran charge_opens find charge at=$&opens
meas tran charge_ends find charge at=$&t_tenth
let closing = (charge_ends - charge_opens) / 1e-6
set at_cutoff = $&closing
linearize charge
let step = time[1] - time[0]
let window = floor(1e-6 / step + 0.5)
let last = length(time) - 1
let average = (charge[window,last] - charge[0,last - window]) / (window * step)
let ends = time[window,last]
let before = ends le $cutoff
let i_peak = vecmax(average * before)
if $at_cutoff > i_peak
  let i_peak = $at_cutoff
end
print i_peak
.endc
.end
