Detector start-up after a step of ve from 1.0 V to 2.2 V in 1 us, then a step to 3.3 V above the trip

vve ve 0 pwl(0 1.0 20u 1.0 21u 2.2 120u 2.2 121u 3.3 250u 3.3)
xdut ve det_out 0 0 detector

.control
set num_threads=1
tran 20n 250u

* Last fall of the comparator node through half of ve while ve rests at 2.2 V, and highest det_out there
let half = v(xdut.det) - v(ve)/2
meas tran node_low when half=0 fall=last from=20u to=120u
meas tran det_out_max max v(det_out) from=20u to=120u

* Above the trip the timer counts from the fall of cinv, which lets go of t, to the fall of hold
meas tran node_high when v(xdut.cinv)=1.65 fall=1 td=120u
meas tran released when v(xdut.hold)=1.1 fall=1 td=120u
.endc
.end
