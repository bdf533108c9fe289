* Current sources stand-in, square-law copies of set gains on one gate with output conductance
.param standin_vt = 0.8 standin_k = 4u standin_lambda = 0.0
.param standin_m2 = 1.0 standin_m3 = 1.0 standin_tail = 1.0 standin_share = 0.5
.subckt standin_cell g out0 out1 out2 out3 s bulk
bm1 s out0 i = {standin_k} * pow(max(v(s, g) - {standin_vt}, 0), 2) * (1 + {standin_lambda} * v(s, out0))
bm2 s out1 i = {standin_m2} * {standin_k} * pow(max(v(s, g) - {standin_vt}, 0), 2) * (1 + {standin_lambda} * v(s, out1))
bm3 s out2 i = {standin_m3} * {standin_k} * pow(max(v(s, g) - {standin_vt}, 0), 2) * (1 + {standin_lambda} * v(s, out2))
btail s out3 i = {standin_tail} * {standin_share} * {standin_k} * pow(max(v(s, g) - {standin_vt}, 0), 2) * (1 + {standin_lambda} * v(s, out3))
.ends standin_cell
