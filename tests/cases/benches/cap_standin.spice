* Capacitor array stand-ins, an ideal capacitor between the plates and one from each plate to ground
.param standin_c = 4e-13
.param standin_stray = 1e-13
.subckt capacitor_array_w10_l10_c2_r1 top bottom
cplates top bottom {standin_c}
ctop top 0 {standin_stray}
cbottom bottom 0 {standin_stray}
.ends capacitor_array_w10_l10_c2_r1
.subckt capacitor_array_w10_l10_c2_r2 top bottom
cplates top bottom {standin_c}
ctop top 0 {standin_stray}
cbottom bottom 0 {standin_stray}
.ends capacitor_array_w10_l10_c2_r2
