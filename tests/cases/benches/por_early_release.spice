* POR stand-in that releases with no delay
.param standin_release = 2.0
.subckt por vdd vss por_n por

* Detect the release supply through a 5 ns RC, which keeps the simulator's steps short on its edge
bdetect sharp vss v = 0.5 * (1 + tanh((v(vdd, vss) - {standin_release}) / 10m))
rdetect sharp detect 5
cdetect detect vss 1n

* Drive the outputs
bpor_n por_n vss v = v(vdd, vss) * v(detect)
bpor por vss v = v(vdd, vss) * (1 - v(detect))

* Draw the supply current
bsupply vdd vss i = 2u * (1 - v(detect)) + 100n * v(detect)
.ends por
