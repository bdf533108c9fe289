* Kit MIM unit stand-in with a set capacitance
.param standin_unit = 2e-13
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
cunit c0 c1 {standin_unit}
.ends sky130_fd_pr__cap_mim_m3_1
