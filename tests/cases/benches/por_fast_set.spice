* POR stand-in set by a fast supply rise
.param standin_release = 2.5 standin_delay = 20u
.subckt por vdd vss por_n por

* Detect the release supply
bdetect detect vss v = 0.5 * (1 + tanh((v(vdd, vss) - {standin_release}) / 0.1m))

* Sense the supply slope through a 100 ns high-pass, on a copy so that it draws no supply current
bcopy copy vss v = v(vdd, vss)
rlag copy lag 100
clag lag vss 1n

* Set on a rise faster than 0.5 V/us, clear on a fall as fast
cset set vss 1n
rset set vss 1e12
bset vss set i = 1n * (max(tanh((v(copy, lag) - 50m) / 5m), 0) * (1 - v(set)) - max(tanh((-50m - v(copy, lag)) / 5m), 0) * v(set)) / 10n
bstart start vss v = v(detect) + (1 - v(detect)) * v(set)

* Time the release from the detector or the set
.param tau = {standin_delay / ln(2)}
ctimer timer vss 1n
rtimer timer vss 1e12
btimer vss timer i = 1n * (v(start) * (1 - v(timer)) / {tau} - (1 - v(start)) * v(timer) / 10n)

* Drive the outputs
bready ready vss v = v(start) * 0.5 * (1 + tanh((v(timer) - 0.5) / 50m))
bpor_n por_n vss v = v(vdd, vss) * v(ready)
bpor por vss v = v(vdd, vss) * (1 - v(ready))

* Draw the supply current
bsupply vdd vss i = 2u * (1 - v(ready)) + 100n * v(ready)
.ends por
