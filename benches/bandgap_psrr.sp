Bandgap supply rejection at 1 kHz, and the loop broken at pg for its phase margin

* Closed block for the supply rejection
vsup1 vdd1 0 dc {vdd} ac 1
xdut vdd1 0 vref1 bandgap
cref1 vref1 0 1p

* Loop broken at the amplifier's inputs: a and b of the second copy follow the closed block's
* operating point exactly, so its pg rests where the closed block's does, and b carries the test
* signal. The third copy has pg held to the closed block's and driven, and returns b - a. Each copy
* draws its own mismatch, so the second copy's offset drives its pg off balance in a mismatch
* sample: the loop figures hold without mismatch only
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

* A guess near the operating point, as in the dc bench. With the dc bench's tighter reltol the
* three copies found no operating point at sf and 0 C, and ngspice went on from the last guess
.nodeset v(vref1)=1.23 v(vref2)=1.23 v(vref3)=1.23 v(xdut.a)=0.65 v(xdut.b)=0.65 v(xdut.e1)=0.6 v(xdut.e2)=0.65 v(xdut.pg)=1.7 v(xdut.ld)=1.7 v(xdut.tail)=1.7 v(xdut.fa)=0.6 v(xdut.fb)=0.6 v(xdut.nsink)=1.2 v(xdut.ncasc)=1.8 v(xdut.s)=0 v(xamp.a)=0.65 v(xamp.b)=0.65 v(xamp.e1)=0.6 v(xamp.e2)=0.65 v(xamp.pg)=1.7 v(xamp.ld)=1.7 v(xamp.tail)=1.7 v(xamp.fa)=0.6 v(xamp.fb)=0.6 v(xamp.nsink)=1.2 v(xamp.ncasc)=1.8 v(xamp.s)=0 v(xcore.a)=0.65 v(xcore.b)=0.65 v(xcore.e1)=0.6 v(xcore.e2)=0.65 v(xcore.pg)=1.7 v(xcore.ld)=1.7 v(xcore.tail)=1.7 v(xcore.fa)=0.6 v(xcore.fb)=0.6 v(xcore.nsink)=1.2 v(xcore.ncasc)=1.8 v(xcore.s)=0

.control
set num_threads=1

* Balance of the closed copy's inputs: ngspice goes on with only a warning when it finds no
* operating point (a and b 43 mV apart at sf and 0 C in one such run), so both figures are zeroed
* unless a and b agree within 5 mV, several times the amplifier's offset under mismatch
op
let balance = abs(v(xdut.a) - v(xdut.b))
let settled = balance lt 5m
set settled_value = "$&settled"
print balance

* Supply rejection, with the loop's test sources silent
ac dec 20 1 1e6
meas ac gain_1k find vdb(vref1) at=1k
let psrr_1k = $settled_value * -gain_1k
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
let phase_margin = $settled_value * negative * (180 + phase_unity)
print dc_gain
print unity_gain
print phase_margin
.endc
.end
