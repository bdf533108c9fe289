POR brown-out: the ramp, then a dip to 1.0 V for 20 us and a recovery to the corner's supply

vvdd vdd 0 pwl(0 0 1m {vdd} 1.5m {vdd} 1.501m 1.0 1.521m 1.0 1.522m {vdd} 2.022m {vdd})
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
* The run starts from rest (uic), as every source is at 0 V at t = 0. An operating point there
* can overflow the power in the kit's xhigh_po body expression on its first Newton steps,
* which ngspice reports as an error although it recovers
tran 0.1u 2.022m 0 0.1u uic

* Reasserted: por_n below 0.3 V from 2 us after the fall until vdd passes 2.3 V on the recovery
meas tran t_recovered when v(vdd)=2.3 rise=last
meas tran held_max max v(por_n) from=1.502m to=t_recovered
let reasserted = held_max lt 0.3
print reasserted

* Released: the last rising crossing of por_n through vdd/2 comes after the recovery passes 2.3 V,
* and por_n ends above 0.9 vdd
let half = v(por_n) - v(vdd)/2
meas tran t_release when half=0 rise=last
meas tran end_por_n find v(por_n) at=2.022m
meas tran end_vdd find v(vdd) at=2.022m
let end_ratio = end_por_n / end_vdd
let released = (t_release gt t_recovered) * (end_ratio gt 0.9)
print released

* Reset width: from the end of the recovery's rising edge to that crossing
let reset_width = t_release - 1.522m
print reset_width

* Physical: from the last release to the end, ve at most 0.1 V above vdd and a mean supply
* current of zero or more, as on the ramp. The span opens at t_release because ve drains through
* M0 above vdd during the fall. A run that never releases fails t_release and is void, as there
* is no span to judge
let excess = v(xdut.ve) - v(vdd)
let supply = -i(vvdd)
meas tran ve_excess max excess from=t_release to=2.022m
meas tran i_after avg supply from=t_release to=2.022m
let physical = (ve_excess le 0.1) * (i_after ge 0)
print physical
.endc
.end
