Detector crossover and decision, slow sweep of ve

* The detector's netlist carries ammeters vi1 and vi2 in series with Q0 and Q1; tests/test_detector.py
* adds them, the models and the cells before it runs this deck
vve ve 0 2.5
xdut ve det_out 0 0 detector

.control
set num_threads=1
dc vve 1.8 3.3 0.001

* Branch crossover, and where det_out rises through half of ve
let balance = i(v.xdut.vi1) - i(v.xdut.vi2)
meas dc crossover when balance=0 cross=last
let half = v(det_out) - v(ve)/2
meas dc decision when half=0 rise=last
let ratio = i(v.xdut.vi1)/i(v.xdut.vi2)
meas dc decided_ratio find ratio when half=0 rise=last
.endc
.end
