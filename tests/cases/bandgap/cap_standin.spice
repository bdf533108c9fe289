* Capacitor array stand-in, an ideal capacitor between the plates and one from each plate to ground,
* and a kit MIM unit of a set capacitance
.param standin_c = 3.5e-12 standin_stray = 1e-12 standin_unit = 1.2e-12
.subckt standin_cell top bottom
cplates top bottom {standin_c}
ctop top 0 {standin_stray}
cbottom bottom 0 {standin_stray}
.ends standin_cell
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
cunit c0 c1 {standin_unit}
.ends sky130_fd_pr__cap_mim_m3_1
