Detector start-up after a step of ve from 1.0 V to 2.2 V in 1 us

vve ve 0 pwl(0 1.0 20u 1.0 21u 2.2 200u 2.2)
xdut ve det_out 0 0 detector

.control
set num_threads=1
tran 20n 200u

* Last fall of the comparator node through half of ve, release of the hold, highest det_out
let half = v(xdut.det) - v(ve)/2
meas tran node_low when half=0 fall=last
meas tran released when v(xdut.hold)=1.1 fall=1
meas tran det_out_max max v(det_out) from=20u to=200u
.endc
.end
