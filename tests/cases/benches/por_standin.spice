* POR stand-in with a set release supply, delay, levels and currents
.param standin_release = 2.5 standin_delay = 20u
.param standin_high = 1.0 standin_low = 0
.param standin_detect = 2u standin_steady = 100n
.param standin_pulse = 0 standin_pulse_start = -1u standin_pulse_end = -0.4u
.param standin_second = 0 standin_second_start = -3u standin_second_end = -2.4u
.subckt por vdd vss por_n por

* Detector
bdetect detect vss v = 0.5 * (1 + tanh((v(vdd, vss) - {standin_release}) / 0.1m))

* Timer crosses 0.5 V one delay after the detector, emptied in 10 ns when it falls
.param tau = {standin_delay / ln(2)}
ctimer timer vss 1n
rtimer timer vss 1e12
btimer vss timer i = 1n * (v(detect) * (1 - v(timer)) / {tau} - (1 - v(detect)) * v(timer) / 10n)

* Outputs, por_n at half its high level when the timer is at 0.5 V
bready ready vss v = v(detect) * 0.5 * (1 + tanh((v(timer) - 0.5) / 50m))
bpor_n por_n vss v = {standin_high} * v(vdd, vss) * v(ready) + {standin_low} * (1 - v(ready))
bpor por vss v = v(vdd, vss) * (1 - v(ready))

* Two pulses timed from the timer level at which por_n passes 0.1 vdd. Each goes through a 1 ns RC
* so that the simulator's step control sees its edges.
.param tenth = {0.5 - 50m * atanh(0.8)}
.func level(offset) {1 - (1 - tenth) * exp(-offset / tau)}
.func inside(x, low, high) {0.25 * (1 + tanh((x - low) / 10u)) * (1 + tanh((high - x) / 10u))}
bfirst first vss v = inside(v(timer), level(standin_pulse_start), level(standin_pulse_end))
rfirst first first_pulse 1k
cfirst first_pulse vss 1p
bsecond second vss v = inside(v(timer), level(standin_second_start), level(standin_second_end))
rsecond second second_pulse 1k
csecond second_pulse vss 1p

* Supply current
bsupply vdd vss i = {standin_detect} * (1 - v(ready)) + {standin_steady} * v(ready) + {standin_pulse} * v(first_pulse) + {standin_second} * v(second_pulse)
.ends por
