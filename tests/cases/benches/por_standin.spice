* POR stand-in with set levels, delays and currents
.param standin_release = 2.5 standin_delay = 20u standin_lag = 10n
.param standin_high = 1.0 standin_low = 0
.param standin_detect = 2u standin_steady = 100n
.param standin_pulse = 0 standin_pulse_start = -1u standin_pulse_end = -0.4u
.param standin_second = 0 standin_second_start = -3u standin_second_end = -2.4u
.param standin_blip_low = -2 standin_blip_high = -1
.param standin_tied = 0 standin_above = 0 standin_drain = 0 standin_early = 0 standin_late = 0
.subckt por vdd vss por_n por

* Detect the release supply
bdetect detect vss v = 0.5 * (1 + tanh((v(vdd, vss) - {standin_release}) / 0.1m))

* Assert reset one lag after the detector falls
.param lag_tau = {standin_lag / ln(2)}
clag lag vss 1n
rlag lag vss 1e12
blag vss lag i = 1n * ((1 - v(detect)) * (1 - v(lag)) / {lag_tau} - v(detect) * v(lag) / 10n)
balive alive vss v = v(detect) + (1 - v(detect)) * 0.5 * (1 - tanh((v(lag) - 0.5) / 1m))

* Time the release, 0.5 V one delay after the detector rises, emptied in 10 ns on reset
.param tau = {standin_delay / ln(2)}
ctimer timer vss 1n
rtimer timer vss 1e12
btimer vss timer i = 1n * (v(detect) * (1 - v(timer)) / {tau} - (1 - v(alive)) * v(timer) / 10n)

* Drive the outputs, por_n at half its high level when the timer is at 0.5 V, and high on its own
* while the supply is inside the blip's range
bready ready vss v = v(alive) * 0.5 * (1 + tanh((v(timer) - 0.5) / 50m))
bblip blip vss v = 0.25 * (1 + tanh((v(vdd, vss) - {standin_blip_low}) / 1m)) * (1 + tanh(({standin_blip_high} - v(vdd, vss)) / 1m))
bshown shown vss v = v(ready) + v(blip) * (1 - v(ready))
bpor_n por_n vss v = {standin_high} * v(vdd, vss) * v(shown) + {standin_low} * (1 - v(shown))
bpor por vss v = v(vdd, vss) * (1 - v(shown))

* Switch the internal supply ve off at a timer level of 0.4, some 5 us before por_n rises, so that ve
* is settled when the release is judged. It follows vdd in reset and settles at tied vdd plus above
* once off, lifted by early and late for 10 us from 1.2 ms and 1.6 ms. It follows through an RC of
* one drain time, which lets it lag vdd on a fast fall. The drain time is 0 by default, because
* a capacitor there changes the simulator's steps and so the other figures in their last digits
boff off vss v = v(alive) * 0.5 * (1 + tanh((v(timer) - 0.4) / 10m))
.func window(start) {0.25 * (1 + tanh((time - start) / 0.3u)) * (1 + tanh((start + 10u - time) / 0.3u))}
blift lift vss v = {standin_early} * window(1.2m) + {standin_late} * window(1.6m)
bswitched switched vss v = v(vdd, vss) * (1 - v(off)) + ({standin_tied} * v(vdd, vss) + {standin_above} + v(lift)) * v(off)
rdrain switched ve 1k
cdrain ve vss {standin_drain / 1k}

* Shape two pulses, timed from the timer level at which por_n passes 0.1 vdd. Each goes through a
* 20 ns RC so that the simulator's step control sees its edges.
.param tenth = {0.5 - 50m * atanh(0.8)}
.func level(offset) {1 - (1 - tenth) * exp(-offset / tau)}
.func inside(x, low, high) {0.25 * (1 + tanh((x - low) / 0.3m)) * (1 + tanh((high - x) / 0.3m))}
bfirst first vss v = inside(v(timer), level(standin_pulse_start), level(standin_pulse_end))
rfirst first first_pulse 20
cfirst first_pulse vss 1n
bsecond second vss v = inside(v(timer), level(standin_second_start), level(standin_second_end))
rsecond second second_pulse 20
csecond second_pulse vss 1n

* Draw the supply current, which steps from detection to steady once por_n is past 0.98 vdd so that
* it holds through the edge
bsteady steady vss v = v(detect) * 0.5 * (1 + tanh((v(timer) - 0.6) / 1m))
bsupply vdd vss i = {standin_detect} * (1 - v(steady)) + {standin_steady} * v(steady) + {standin_pulse} * v(first_pulse) + {standin_second} * v(second_pulse)
.ends por
