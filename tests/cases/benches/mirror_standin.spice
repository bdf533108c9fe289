* Mirror stand-in with a set ratio and output conductance
.param standin_ratio = 1.0 standin_lambda = 0.0
.subckt mirror_n_w2_l20_i2_o2 in out s bulk
vdiode in s 0.9
bout out s i = {standin_ratio} * i(vdiode) * (1 + {standin_lambda} * (v(out) - v(in)))
.ends mirror_n_w2_l20_i2_o2
