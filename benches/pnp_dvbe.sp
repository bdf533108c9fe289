PNP array delta VBE at equal emitter currents

* Bias
vss vss 0 0
ie0 0 e0 1u
ie1 0 e1 1u
xdut e0 e1 vss pnp_array_r8_dummy

* Absolute temperature for the thermal voltage
bkelvin kelvin 0 v = temper + 273.15

.control
op
let dvbe = v(e0) - v(e1)
let vt = 8.617333262e-5 * v(kelvin)
let dvbe_ratio = dvbe / (vt * ln(8))
print dvbe
print dvbe_ratio
.endc
.end
