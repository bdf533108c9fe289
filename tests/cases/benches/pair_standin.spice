* Matched pair stand-in with square-law devices of set gains
.param standin_vt = 0.8 standin_ka = 2.4u standin_kb = 2.4u
.subckt matched_pair_p_w4_l20_f2_s2 da ga db gb s bulk
ba s da i = {standin_ka} * pow(max(v(s) - v(ga) - {standin_vt}, 0), 2)
bb s db i = {standin_kb} * pow(max(v(s) - v(gb) - {standin_vt}, 0), 2)
.ends matched_pair_p_w4_l20_f2_s2
