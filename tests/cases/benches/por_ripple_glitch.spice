* POR stand-in with one false reset under ripple
.param standin_release = 2.5 standin_delay = 20u
.subckt por vdd vss por_n por

* Detect the release supply
bdetect detect vss v = 0.5 * (1 + tanh((v(vdd, vss) - {standin_release}) / 0.1m))

* Time the release
.param tau = {standin_delay / ln(2)}
ctimer timer vss 1n
rtimer timer vss 1e12
btimer vss timer i = 1n * (v(detect) * (1 - v(timer)) / {tau} - (1 - v(detect)) * v(timer) / 10n)
breleased released vss v = v(detect) * 0.5 * (1 + tanh((v(timer) - 0.5) / 50m))

* Arm once released above 2.98 V
carmed armed vss 1n
rarmed armed vss 1e12
barmed vss armed i = 1n * max(tanh((v(released) - 0.5) / 50m), 0) * max(tanh((v(vdd, vss) - 2.98) / 1m), 0) * (1 - v(armed)) / 10n

* Drop por_n while the supply is below 2.95 V, until the first such low phase has ended
blow low vss v = v(armed) * max(tanh((2.95 - v(vdd, vss)) / 1m), 0)
cseen seen vss 1n
rseen seen vss 1e12
bseen vss seen i = 1n * v(low) * (1 - v(seen)) / 5n
cused used vss 1n
rused used vss 1e12
bused vss used i = 1n * max(tanh((v(seen) - 0.5) / 50m), 0) * (1 - v(low)) * (1 - v(used)) / 5n

* Drive the outputs
bready ready vss v = v(released) * (1 - v(low) * (1 - v(used)))
bpor_n por_n vss v = v(vdd, vss) * v(ready)
bpor por vss v = v(vdd, vss) * (1 - v(ready))

* Draw the supply current
bsupply vdd vss i = 2u * (1 - v(ready)) + 100n * v(ready)
.ends por
