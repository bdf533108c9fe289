NMOS mirror output over input current at the detector's crossover current

* Bias
vss vss 0 0
iin 0 feed 0.6u
vin feed in 0
vout out 0 1.25
xdut in out vss vss mirror_n_w2_l20_i2_o2

.control
op
let ratio = -i(vout) / i(vin)
print ratio
.endc
.end
