POR second power-up: a 0.1 ms ramp and the release, a fall to {low} in 1 us held for 0.2 ms, and a recovery to the corner's supply over {recovery}

* The first release comes about 20 us after the ramp, well before the fall at 0.2 ms
.param low=0.8 recovery=30e-6
.param top = {vdd}
vvdd vdd 0 pwl(0 0 0.1m {top} 0.2m {top} 0.201m {low} 0.401m {low} {0.401e-3 + recovery} {top}
+ {0.501e-3 + recovery} {top})
vvss vss 0 0
xdut vdd vss por_n por por
cpor_n por_n 0 1p
cpor por 0 1p

* Keep only the vectors that the measures read
.save v(vdd) v(por_n)

.csparam stop={0.501e-3 + recovery}

* Below about 0.5 V every node of the block sits on leakage, and at 85 C the default 1 uV
* tolerance took ngspice minutes to cross it, so vntol is 100 uV
.option vntol=1e-4 reltol=1e-4 method=gear

.control
set num_threads=1
* The run starts from rest (uic), as every source is at 0 V at t = 0. Keep the largest step at
* 0.2 us: held_max is read on the simulator's own points while por_n follows the supply, and a
* 0.5 us step moved it by up to 30 mV
tran 20n $&stop 0 0.2u uic

* Find where vdd passes 2.3 V again after the fall
let last = length(time) - 1
let below = v(vdd)[0,last - 1] lt 2.3
let above = v(vdd)[1,last] ge 2.3
let t_passed = vecmax(below * above * time[1,last])

* Held: por_n below 0.3 V from 2 us after the fall until vdd passes 2.3 V again
let window = (time ge 0.203m) * (time le t_passed)
let held_max = vecmax(v(por_n) * window)
let held = held_max lt 0.3

* Released: por_n above 0.9 vdd at the end, and the supply at its last rise through vdd/2
let released = v(por_n)[last] gt 0.9 * v(vdd)[last]
let half = v(por_n) - v(vdd)/2
meas tran t_release when half=0 rise=last
meas tran release_vdd find v(vdd) at=t_release
print held held_max released release_vdd
.endc
.end
