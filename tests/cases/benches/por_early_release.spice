* POR stand-in that releases as soon as the supply passes its release level, with no delay
.param standin_release = 2.0
.subckt por vdd vss por_n por

* Detector drives the outputs directly
bdetect detect vss v = 0.5 * (1 + tanh((v(vdd, vss) - {standin_release}) / 10m))
bpor_n por_n vss v = v(vdd, vss) * v(detect)
bpor por vss v = v(vdd, vss) * (1 - v(detect))

* Supply current
bsupply vdd vss i = 2u * (1 - v(detect)) + 100n * v(detect)
.ends por
