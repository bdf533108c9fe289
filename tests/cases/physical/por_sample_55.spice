* POR stand-in that plays sample 55 of the ramp at sf and 0 C
.subckt por vdd vss por_n por

* Play the recorded ve, supply current and por_n, which start from 0 at 0 s and follow the record
* of sample_55.csv from 805 us on
vve ve vss pwl(
+ 0 0  8.0505018357e-04 2.652779  8.0538955564e-04 2.651722  8.0546855951e-04 2.650965
+ 8.0552711274e-04 2.650676  8.0553456882e-04 2.650655  8.0553535217e-04 4.607986  8.0553554741e-04 4.621023
+ 8.0553563284e-04 4.585564  8.0553571841e-04 4.546736  8.0553582793e-04 4.505572  8.0553593743e-04 4.474712
+ 8.0553606079e-04 4.448957  8.0553619607e-04 4.427598  8.0553633289e-04 4.410600  8.0553648015e-04 4.395706
+ 8.0553664621e-04 4.381904  8.0553684944e-04 4.368123  8.0553704167e-04 4.357392  8.0553725159e-04 4.347483
+ 8.0553738467e-04 4.341872  8.0553750545e-04 4.337252  8.0553763434e-04 4.332782  8.0553790939e-04 4.324440
+ 8.0553813966e-04 4.318043  8.0553840932e-04 4.311648  8.0553852711e-04 4.308577  8.0553873544e-04 4.304300
+ 8.0553908214e-04 4.298210  8.0553947245e-04 4.292218  8.0553988087e-04 4.286751  8.0554032716e-04 4.281610
+ 8.0554098412e-04 4.275142  8.0554167099e-04 4.269501  8.0554312903e-04 4.259845  8.0554327452e-04 4.258118
+ 8.0554478485e-04 4.249349  8.0554539180e-04 4.247680  8.0554669842e-04 4.243369  8.0554685663e-04 4.242928
+ 8.0554702059e-04 4.242558  8.0554720908e-04 4.242296  8.0554741199e-04 4.242292  8.0554781880e-04 4.244158
+ 8.0554801194e-04 4.246435  8.0554820694e-04 4.248348  8.0554843279e-04 4.249053  8.0554859758e-04 4.248619
+ 8.0554871640e-04 4.247867  8.0554885729e-04 4.246672  8.0554900677e-04 4.245317  8.0554915313e-04 4.244120
+ 8.0554933393e-04 4.242960  8.0554973544e-04 4.241512  8.0555024498e-04 4.240918  8.0555062711e-04 4.241187
+ 8.0555124646e-04 4.240090  8.0555152355e-04 4.239119  8.0555174337e-04 4.239286  8.0555193068e-04 4.239346
+ 8.0555249891e-04 4.237617  8.0555310164e-04 4.236327  8.0555408544e-04 4.234410  8.0555481730e-04 4.232982
+ 8.0555559227e-04 4.231730  8.0555630583e-04 4.230564  8.0555724078e-04 4.229061  8.0555813115e-04 4.227774
+ 8.0555903046e-04 4.226590  8.0556037350e-04 4.224757  8.0556202243e-04 4.222958  8.0556519224e-04 4.220527
+ 8.0557765503e-04 4.213725  8.0558582482e-04 4.210508  8.0559843196e-04 4.206852  8.0561493266e-04 4.203489
+ 8.0563989080e-04 4.200042  8.0567239494e-04 4.197121  8.0572180489e-04 4.194392  8.0579994999e-04 4.192008
+ 8.0592404433e-04 4.190134  8.0608207593e-04 4.189063  8.0631529927e-04 4.188533  8.0670070651e-04 4.188692
+ 8.0794761890e-04 4.191486  8.1194761890e-04 4.203663  8.1723724796e-04 4.220070  8.1735064940e-04 4.220380
+ 8.3502880403e-04 4.277973  1.0001500000e-03 4.813051  2.0000000000e-03 4.813039
+ )
isupply vdd vss pwl(
+ 0 0  8.0505018357e-04 1.823481e-06  8.0538955564e-04 2.641836e-06  8.0546855951e-04 7.062933e-06
+ 8.0552711274e-04 2.299387e-05  8.0553456882e-04 3.132027e-05  8.0553535217e-04 -8.996740e-03  8.0553554741e-04 -9.131440e-03
+ 8.0553563284e-04 -8.736392e-03  8.0553571841e-04 -8.304995e-03  8.0553582793e-04 -7.847935e-03  8.0553593743e-04 -7.505214e-03
+ 8.0553606079e-04 -7.219047e-03  8.0553619607e-04 -6.981541e-03  8.0553633289e-04 -6.792396e-03  8.0553648015e-04 -6.626526e-03
+ 8.0553664621e-04 -6.472671e-03  8.0553684944e-04 -6.318855e-03  8.0553704167e-04 -6.198920e-03  8.0553725159e-04 -6.087853e-03
+ 8.0553738467e-04 -6.024862e-03  8.0553750545e-04 -5.973013e-03  8.0553763434e-04 -5.922790e-03  8.0553790939e-04 -5.828838e-03
+ 8.0553813966e-04 -5.756787e-03  8.0553840932e-04 -5.683163e-03  8.0553852711e-04 -5.647812e-03  8.0553873544e-04 -5.597875e-03
+ 8.0553908214e-04 -5.526656e-03  8.0553947245e-04 -5.460107e-03  8.0553988087e-04 -5.404639e-03  8.0554032716e-04 -5.357532e-03
+ 8.0554098412e-04 -5.302509e-03  8.0554167099e-04 -5.260160e-03  8.0554312903e-04 -5.186240e-03  8.0554327452e-04 -5.169271e-03
+ 8.0554478485e-04 -5.081068e-03  8.0554539180e-04 -5.064365e-03  8.0554669842e-04 -5.018247e-03  8.0554685663e-04 -5.007406e-03
+ 8.0554702059e-04 -4.987628e-03  8.0554720908e-04 -4.954466e-03  8.0554741199e-04 -4.909568e-03  8.0554781880e-04 -4.804964e-03
+ 8.0554801194e-04 -4.752352e-03  8.0554820694e-04 -4.685336e-03  8.0554843279e-04 -4.584981e-03  8.0554859758e-04 -4.510311e-03
+ 8.0554871640e-04 -4.464103e-03  8.0554885729e-04 -4.420616e-03  8.0554900677e-04 -4.388889e-03  8.0554915313e-04 -4.368583e-03
+ 8.0554933393e-04 -4.352523e-03  8.0554973544e-04 -4.333791e-03  8.0555024498e-04 -4.326391e-03  8.0555062711e-04 -4.331249e-03
+ 8.0555124646e-04 -4.325868e-03  8.0555152355e-04 -4.320364e-03  8.0555174337e-04 -4.326675e-03  8.0555193068e-04 -4.331496e-03
+ 8.0555249891e-04 -4.326908e-03  8.0555310164e-04 -4.331440e-03  8.0555408544e-04 -4.352793e-03  8.0555481730e-04 -4.374840e-03
+ 8.0555559227e-04 -4.401902e-03  8.0555630583e-04 -4.424388e-03  8.0555724078e-04 -4.447526e-03  8.0555813115e-04 -4.463130e-03
+ 8.0555903046e-04 -4.472630e-03  8.0556037350e-04 -4.474537e-03  8.0556202243e-04 -4.468387e-03  8.0556519224e-04 -4.454431e-03
+ 8.0557765503e-04 -4.385045e-03  8.0558582482e-04 -4.350424e-03  8.0559843196e-04 -4.310970e-03  8.0561493266e-04 -4.274527e-03
+ 8.0563989080e-04 -4.236888e-03  8.0567239494e-04 -4.204619e-03  8.0572180489e-04 -4.173827e-03  8.0579994999e-04 -4.145730e-03
+ 8.0592404433e-04 -4.121450e-03  8.0608207593e-04 -4.104541e-03  8.0631529927e-04 -4.090734e-03  8.0670070651e-04 -4.078919e-03
+ 8.0794761890e-04 -4.064893e-03  8.1194761890e-04 -4.054045e-03  8.1723724796e-04 -4.042918e-03  8.1735064940e-04 -4.043659e-03
+ 8.3502880403e-04 -4.037062e-03  1.0001500000e-03 -3.938522e-03  2.0000000000e-03 -3.938399e-03
+ )
vpor_n por_n vss pwl(
+ 0 0  8.0505018357e-04 0.000000  8.0538955564e-04 0.000001  8.0546855951e-04 -0.000005
+ 8.0552711274e-04 -0.000027  8.0553456882e-04 -0.000027  8.0553535217e-04 0.000392  8.0553554741e-04 0.000302
+ 8.0553563284e-04 0.000254  8.0553571841e-04 0.000211  8.0553582793e-04 0.000168  8.0553593743e-04 0.000134
+ 8.0553606079e-04 0.000103  8.0553619607e-04 0.000077  8.0553633289e-04 0.000056  8.0553648015e-04 0.000038
+ 8.0553664621e-04 0.000022  8.0553684944e-04 0.000011  8.0553704167e-04 0.000007  8.0553725159e-04 0.000009
+ 8.0553738467e-04 0.000014  8.0553750545e-04 0.000020  8.0553763434e-04 0.000028  8.0553790939e-04 0.000049
+ 8.0553813966e-04 0.000068  8.0553840932e-04 0.000089  8.0553852711e-04 0.000096  8.0553873544e-04 0.000107
+ 8.0553908214e-04 0.000116  8.0553947245e-04 0.000101  8.0553988087e-04 0.000056  8.0554032716e-04 -0.000006
+ 8.0554098412e-04 -0.000069  8.0554167099e-04 -0.000048  8.0554312903e-04 0.000035  8.0554327452e-04 0.000035
+ 8.0554478485e-04 -0.000211  8.0554539180e-04 -0.000555  8.0554669842e-04 -0.001862  8.0554685663e-04 -0.001737
+ 8.0554702059e-04 -0.000564  8.0554720908e-04 0.003368  8.0554741199e-04 0.012097  8.0554781880e-04 0.049531
+ 8.0554801194e-04 0.078487  8.0554820694e-04 0.114820  8.0554843279e-04 0.164819  8.0554859758e-04 0.205955
+ 8.0554871640e-04 0.237705  8.0554885729e-04 0.277170  8.0554900677e-04 0.320726  8.0554915313e-04 0.364707
+ 8.0554933393e-04 0.420481  8.0554973544e-04 0.548402  8.0555024498e-04 0.715042  8.0555062711e-04 0.840663
+ 8.0555124646e-04 1.042135  8.0555152355e-04 1.130841  8.0555174337e-04 1.200331  8.0555193068e-04 1.258859
+ 8.0555249891e-04 1.432176  8.0555310164e-04 1.607723  8.0555408544e-04 1.868998  8.0555481730e-04 2.036628
+ 8.0555559227e-04 2.185751  8.0555630583e-04 2.297308  8.0555724078e-04 2.409527  8.0555813115e-04 2.486522
+ 8.0555903046e-04 2.541473  8.0556037350e-04 2.593598  8.0556202243e-04 2.627679  8.0556519224e-04 2.651214
+ 8.0557765503e-04 2.658385  8.0558582482e-04 2.658428  8.0559843196e-04 2.658470  8.0561493266e-04 2.658524
+ 8.0563989080e-04 2.658605  8.0567239494e-04 2.658712  8.0572180489e-04 2.658875  8.0579994999e-04 2.659133
+ 8.0592404433e-04 2.659542  8.0608207593e-04 2.660064  8.0631529927e-04 2.660833  8.0670070651e-04 2.662105
+ 8.0794761890e-04 2.666220  8.1194761890e-04 2.679420  8.1723724796e-04 2.696876  8.1735064940e-04 2.697258
+ 8.3502880403e-04 2.755588  1.0001500000e-03 3.300000  2.0000000000e-03 3.300000
+ )

* Drive por as the complement of por_n
bpor por vss v = v(vdd, vss) - v(por_n, vss)
.ends por
