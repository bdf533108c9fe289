* Bandgap stand-in with set reference, drift, supply terms, current and loop
.param standin_vref = 1.23 standin_centre = 27 standin_linear = 0 standin_quadratic = 0
.param standin_slope = 1m standin_nominal = 3.3 standin_coupling = 0 standin_corner = 1k
.param standin_load = 660k
.param standin_gain = 1000 standin_first = 100 standin_second = 150k standin_sense = 1 standin_leak = 0
.param standin_on = 2.0 standin_settle = 1u standin_rest = 1 standin_steered = 1
.param standin_early = 0 standin_early_start = 200u standin_late = 0 standin_late_start = 250u
.param twopi = {8 * atan(1)}
.func window(start) {0.25 * (1 + tanh((time - start) / 0.3u)) * (1 + tanh((start + 10u - time) / 0.3u))}
.subckt bandgap vdd vss vref

* Draw the supply current
rload vdd vss {standin_load}

* Wake once the supply passes the on level, through an RC of one settling time
bwake wake vss v = 0.5 * (1 + tanh((v(vdd, vss) - {standin_on}) / 1m))
rwake wake up 1k
cwake up vss {standin_settle / 1k}

* Hold the core in one of two states, the upper one only with the supply up. From rest it stays
* in the lower one, and the nodeset steers the operating point to the upper one.
cstate state vss 1n
rstate state vss 1e12
bstate vss state i = 1n * (v(wake) * 0.5 * (1 + tanh((v(state) - 0.5) / 50m)) - v(state)) / 1u
.nodeset v(state) = {standin_steered}

* Couple the supply through a first-order high-pass, on a copy so that it draws no supply current
bcopy copy vss v = v(vdd, vss)
chigh copy high {1 / (twopi * standin_corner * 1Meg)}
rhigh high vss 1Meg

* Set the reference from temperature and supply, a rest fraction of it in the lower state
.func drift(t) {standin_linear * (t - standin_centre) + standin_quadratic * (t - standin_centre) ** 2}
.func rested(state) {standin_rest + (1 - standin_rest) * state}
bref vref vss v = v(up) * rested(v(state)) * ({standin_vref} + drift(temper) + {standin_slope} * (v(vdd, vss) - {standin_nominal})) +
+ {standin_coupling} * v(high) + {standin_early} * window({standin_early_start}) + {standin_late} * window({standin_late_start})

* Drive pg from b - a through two poles, gain times b - a at DC around 2.2 V
bfirst vss x i = {standin_gain / 1Meg} * (v(b) - v(a))
rfirst x vss 1Meg
cfirst x vss {1 / (twopi * standin_first * 1Meg)}
bsecond vss pg i = (v(x) + 2.2) / 100k
rsecond pg vss 100k
csecond pg vss {1 / (twopi * standin_second * 100k)}

* Set a at 0.6 V, moved by leak times the supply's change, and b below 0.6 V by sense times pg's rise
ba vss a i = 0.6m + {standin_leak} * (v(vdd, vss) - {standin_nominal}) / 1k
ra a vss 1k
bb vss b i = 0.6m - {standin_sense} * (v(pg) - 2.2) / 1k
rb b vss 1k
.ends bandgap
