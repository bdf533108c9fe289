NMOS mirror outputs over input current at the detector's branch current

* Bias
vss vss 0 0
iin 0 feed 0.6u
vin feed in 0
* out0 at the comparator node's decision level, out1 at the bias sense
vout0 out0 0 1.1
vout1 out1 0 1.1
xdut in out0 out1 vss vss mirror_n_w2_l20_i2_o2_2_s2

.control
set num_threads=1
op
let ratio = -i(vout0) / i(vin)
let ratio_sense = -i(vout1) / i(vin)
print ratio
print ratio_sense
.endc
.end
