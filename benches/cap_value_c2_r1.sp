Latch capacitor, top plate to bottom plate

* Drive the top plate, sense the bottom plate's current
vtop top 0 dc 0 ac 1
vbottom bottom 0 dc 0
xdut top bottom capacitor_array_w10_l10_c2_r1

* One kit unit of the same size, which scales with the corner as the array does
vtop_unit top_unit 0 dc 0 ac 1
vbottom_unit bottom_unit 0 dc 0
xunit top_unit bottom_unit sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.control
set num_threads=1
ac lin 1 1meg 1meg
* Current to the substrate does not pass through vbottom, so only top to bottom counts
let c = abs(imag(i(vbottom))) / (2 * pi * 1e6)
let c_unit = abs(imag(i(vbottom_unit))) / (2 * pi * 1e6)
let units = c / c_unit
print c
print c_unit
print units
.endc
.end
