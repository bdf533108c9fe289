* POR stand-in whose reset ends inside a dip
.param standin_release = 2.5 standin_delay = 20u standin_hold = 5u
.subckt por vdd vss por_n por

* Detect the release supply
bdetect detect vss v = 0.5 * (1 + tanh((v(vdd, vss) - {standin_release}) / 0.1m))

* Time the release
.param tau = {standin_delay / ln(2)}
ctimer timer vss 1n
rtimer timer vss 1e12
btimer vss timer i = 1n * (v(detect) * (1 - v(timer)) / {tau} - (1 - v(detect)) * v(timer) / 10n)
breleased released vss v = v(detect) * 0.5 * (1 + tanh((v(timer) - 0.5) / 50m))

* Arm at the first release and keep it
carmed armed vss 1n
rarmed armed vss 1e12
barmed vss armed i = 1n * max(tanh((v(released) - 0.5) / 50m), 0) * (1 - v(armed)) / 100n

* End the reset one hold after the detector falls, once armed
.param hold_tau = {standin_hold / ln(2)}
chold hold vss 1n
rhold hold vss 1e12
bhold vss hold i = 1n * ((1 - v(detect)) * (1 - v(hold)) / {hold_tau} - v(detect) * v(hold) / 10n)

* Drive the outputs
bready ready vss v = v(released) + v(armed) * (1 - v(detect)) * 0.5 * (1 + tanh((v(hold) - 0.5) / 50m))
bpor_n por_n vss v = v(vdd, vss) * v(ready)
bpor por vss v = v(vdd, vss) * (1 - v(ready))

* Draw the supply current
bsupply vdd vss i = 2u * (1 - v(ready)) + 100n * v(ready)
.ends por
