PMOS matched pair offset with both devices diode-connected at 0.6 uA

* Bias
vs s 0 2
ia da 0 0.6u
ib db 0 0.6u
xdut da da db db s s matched_pair_p_w4_l20_f2_s2

.control
op
let vsg = v(s) - v(da)
let dvsg = vsg - (v(s) - v(db))
print dvsg
print vsg
.endc
.end
