Bandgap supply rejection at 1 kHz, and the loop broken at pg for its phase margin

* Closed block for the supply rejection
vsup1 vdd1 0 dc {vdd} ac 1
xdut vdd1 0 vref1 bandgap
cref1 vref1 0 1p

* Loop broken at the amplifier's inputs: a and b of the second copy follow the closed block's
* operating point exactly, so its pg rests where the closed block's does, and b carries the test
* signal. The third copy has pg held to the closed block's and driven, and returns b - a.
vsup2 vdd2 0 {vdd}
xamp vdd2 0 vref2 bandgap
cref2 vref2 0 1p
ea xamp.a 0 xdut.a 0 1
eb xamp.b btest xdut.b 0 1
vbtest btest 0 dc 0 ac 0

vsup3 vdd3 0 {vdd}
xcore vdd3 0 vref3 bandgap
cref3 vref3 0 1p
epg xcore.pg pgtest xdut.pg 0 1
vpgtest pgtest 0 dc 0 ac 0

.control
set num_threads=1

* Supply rejection, with the loop's test sources silent
ac dec 20 1 1e6
meas ac gain_1k find vdb(vref1) at=1k
let psrr_1k = -gain_1k
print psrr_1k

* Loop gain: pg of the second copy per volt of b - a, times b - a of the third per volt of pg
alter vsup1 acmag = 0
alter vbtest acmag = 1
alter vpgtest acmag = 1
ac dec 20 0.1 1e9
let loop = -v(xamp.pg) * (v(xcore.b) - v(xcore.a))
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac dc_gain find loop_db at=0.1
meas ac unity_gain when loop_db=0
meas ac phase_unity find loop_phase at=unity_gain

* A loop that is positive at 0.1 Hz has no margin, whatever its phase at unity gain
let negative = real(loop[0]) gt 0
let phase_margin = negative * (180 + phase_unity)
print dc_gain
print unity_gain
print phase_margin
.endc
.end
