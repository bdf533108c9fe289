* Mirror stand-in with set output ratios and output conductance
.param standin_ratio = 1.0 standin_sense = 1.0 standin_lambda = 0.0
.subckt mirror_n_w2_l20_i2_o2_2_s2 in out0 out1 s bulk
vdiode in s 0.9
bout0 out0 s i = {standin_ratio} * i(vdiode) * (1 + {standin_lambda} * (v(out0) - v(in)))
bout1 out1 s i = {standin_sense} * i(vdiode) * (1 + {standin_lambda} * (v(out1) - v(in)))
.ends mirror_n_w2_l20_i2_o2_2_s2
