# sizes with no generator named on the first line

[resistors]
width = 2.85
unit_length = 15.14
r1_units = 5
r2_units = 51

[pnp]
ratio = 8
q2_units = 1

[sources]
w = 1.0
l = 20.0
series = 3
fingers = 8
tail = 4
bias = [2, 2]

[pair]
w = 10.0
l = 20.0
fingers = 10
series = 1

[sinks]
w = 1.0
l = 20.0
series = 4
fingers = 4
diode = 2

[cascode]
w = 2.0
l = 20.0
fingers = 2
series = 1

[cascode_bias]
w = 0.42
l = 20.0
fingers = 1
series = 3

[load]
w = 1.0
l = 20.0
fingers = 2
series = 3

[startup_pullup]
w = 0.42
l = 20.0
fingers = 1
series = 8

[startup_sense]
w = 1.0
l = 1.0
fingers = 1
series = 1

[startup_pulldown]
w = 1.0
l = 1.0
fingers = 1
series = 1

[compensation]
unit = 24.0
units = 3
