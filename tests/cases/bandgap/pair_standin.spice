* Matched pair stand-in with square-law devices of set gains
.param standin_vt = 0.8 standin_ka = 1u standin_kb = 1u
.subckt standin_cell da ga db gb s bulk
ba s da i = {standin_ka} * pow(max(v(s) - v(ga) - {standin_vt}, 0), 2)
bb s db i = {standin_kb} * pow(max(v(s) - v(gb) - {standin_vt}, 0), 2)
.ends standin_cell
