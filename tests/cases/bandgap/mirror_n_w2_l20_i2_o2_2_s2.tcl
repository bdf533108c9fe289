# mirror_n_w2_l20_i2_o2_2_s2: magic_tcl() of the POR cell at commit fb90cab, which its layout must keep
# Place gates
box 0.000um -0.130um 0.000um -0.130um
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 xdummy_0 w 2 l 20 nf 1 guard 0 topc 1 botc 0
box 21.080um -0.130um 21.080um -0.130um
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 xin_0_0 w 2 l 20 nf 1 guard 0 topc 1 botc 0
box 42.160um -0.130um 42.160um -0.130um
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 xin_0_1 w 2 l 20 nf 1 guard 0 topc 1 botc 0
box 63.240um -0.130um 63.240um -0.130um
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 xout0_0_0 w 2 l 20 nf 1 guard 0 topc 1 botc 0
box 84.320um -0.130um 84.320um -0.130um
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 xout0_0_1 w 2 l 20 nf 1 guard 0 topc 1 botc 0
box 105.400um -0.130um 105.400um -0.130um
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 xout1_0_0 w 2 l 20 nf 1 guard 0 topc 1 botc 0
box 126.480um -0.130um 126.480um -0.130um
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 xout1_0_1 w 2 l 20 nf 1 guard 0 topc 1 botc 0
box 147.560um -0.130um 147.560um -0.130um
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 xin_1_0 w 2 l 20 nf 1 guard 0 topc 1 botc 0
box 168.640um -0.130um 168.640um -0.130um
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 xin_1_1 w 2 l 20 nf 1 guard 0 topc 1 botc 0
box 189.720um -0.130um 189.720um -0.130um
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 xout0_1_0 w 2 l 20 nf 1 guard 0 topc 1 botc 0
box 210.800um -0.130um 210.800um -0.130um
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 xout0_1_1 w 2 l 20 nf 1 guard 0 topc 1 botc 0
box 231.880um -0.130um 231.880um -0.130um
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 xout1_1_0 w 2 l 20 nf 1 guard 0 topc 1 botc 0
box 252.960um -0.130um 252.960um -0.130um
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 xout1_1_1 w 2 l 20 nf 1 guard 0 topc 1 botc 0
box 274.040um -0.130um 274.040um -0.130um
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 xdummy_1 w 2 l 20 nf 1 guard 0 topc 1 botc 0
# Tie dummies to the guard ring
box -0.055um -3.000um 0.345um 0.000um
paint metal1
box 20.235um -3.000um 20.635um 0.000um
paint metal1
box 10.090um 2.160um 10.490um 4.000um
paint metal1
box 273.985um -3.000um 274.385um 0.000um
paint metal1
box 294.275um -3.000um 294.675um 0.000um
paint metal1
box 284.130um 2.160um 284.530um 4.000um
paint metal1
# Join diode drains to their gates
box 21.110um 1.800um 21.530um 2.390um
paint metal1
box 147.590um 1.800um 148.010um 2.390um
paint metal1
# Join gates in series
box 41.400um 0.000um 42.420um 2.000um
paint metal1
box 83.560um 0.000um 84.580um 2.000um
paint metal1
box 125.720um 0.000um 126.740um 2.000um
paint metal1
box 167.880um 0.000um 168.900um 2.000um
paint metal1
box 210.040um 0.000um 211.060um 2.000um
paint metal1
box 252.200um 0.000um 253.220um 2.000um
paint metal1
# Drop sources and drains to their tracks
box 62.395um -2.500um 62.795um 0.000um
paint metal1
box 62.445um -2.450um 62.745um -2.150um
paint via1
box 63.185um -0.900um 63.585um 0.000um
paint metal1
box 63.235um -0.850um 63.535um -0.550um
paint via1
box 104.555um -2.500um 104.955um 0.000um
paint metal1
box 104.605um -2.450um 104.905um -2.150um
paint via1
box 105.345um -1.700um 105.745um 0.000um
paint metal1
box 105.395um -1.650um 105.695um -1.350um
paint via1
box 146.715um -2.500um 147.115um 0.000um
paint metal1
box 146.765um -2.450um 147.065um -2.150um
paint via1
box 188.875um -2.500um 189.275um 0.000um
paint metal1
box 188.925um -2.450um 189.225um -2.150um
paint via1
box 189.665um -0.900um 190.065um 0.000um
paint metal1
box 189.715um -0.850um 190.015um -0.550um
paint via1
box 231.035um -2.500um 231.435um 0.000um
paint metal1
box 231.085um -2.450um 231.385um -2.150um
paint via1
box 231.825um -1.700um 232.225um 0.000um
paint metal1
box 231.875um -1.650um 232.175um -1.350um
paint via1
box 273.195um -2.500um 273.595um 0.000um
paint metal1
box 273.245um -2.450um 273.545um -2.150um
paint via1
# Lift gates to their tracks
box 31.170um 2.160um 31.570um 3.500um
paint metal1
box 31.220um 3.150um 31.520um 3.450um
paint via1
box 52.250um 2.160um 52.650um 3.500um
paint metal1
box 52.300um 3.150um 52.600um 3.450um
paint via1
box 73.330um 2.160um 73.730um 3.500um
paint metal1
box 73.380um 3.150um 73.680um 3.450um
paint via1
box 94.410um 2.160um 94.810um 3.500um
paint metal1
box 94.460um 3.150um 94.760um 3.450um
paint via1
box 115.490um 2.160um 115.890um 3.500um
paint metal1
box 115.540um 3.150um 115.840um 3.450um
paint via1
box 136.570um 2.160um 136.970um 3.500um
paint metal1
box 136.620um 3.150um 136.920um 3.450um
paint via1
box 157.650um 2.160um 158.050um 3.500um
paint metal1
box 157.700um 3.150um 158.000um 3.450um
paint via1
box 178.730um 2.160um 179.130um 3.500um
paint metal1
box 178.780um 3.150um 179.080um 3.450um
paint via1
box 199.810um 2.160um 200.210um 3.500um
paint metal1
box 199.860um 3.150um 200.160um 3.450um
paint via1
box 220.890um 2.160um 221.290um 3.500um
paint metal1
box 220.940um 3.150um 221.240um 3.450um
paint via1
box 241.970um 2.160um 242.370um 3.500um
paint metal1
box 242.020um 3.150um 242.320um 3.450um
paint via1
box 263.050um 2.160um 263.450um 3.500um
paint metal1
box 263.100um 3.150um 263.400um 3.450um
paint via1
# Draw tracks on metal2
box -2.000um -0.900um 273.595um -0.500um
paint metal2
box -2.000um -1.700um 273.595um -1.300um
paint metal2
box -2.000um -2.500um 273.595um -2.100um
paint metal2
box -2.000um 3.100um 273.595um 3.500um
paint metal2
# Guard ring
# p-tap guard ring on bulk
box -1.000um -3.500um 295.620um -3.000um
paint mvptap
box -1.000um -3.500um 295.620um -3.000um
paint locali
box -1.000um -3.500um 295.620um -3.000um
paint metal1
box -1.000um 4.000um 295.620um 4.500um
paint mvptap
box -1.000um 4.000um 295.620um 4.500um
paint locali
box -1.000um 4.000um 295.620um 4.500um
paint metal1
box -1.000um -3.000um -0.500um 4.000um
paint mvptap
box -1.000um -3.000um -0.500um 4.000um
paint locali
box -1.000um -3.000um -0.500um 4.000um
paint metal1
box 295.120um -3.000um 295.620um 4.000um
paint mvptap
box 295.120um -3.000um 295.620um 4.000um
paint locali
box 295.120um -3.000um 295.620um 4.000um
paint metal1
box -0.880um -3.380um 295.500um -3.120um
paint mvptapc
box -0.880um -3.380um 295.500um -3.120um
paint viali
box -0.880um 4.120um 295.500um 4.380um
paint mvptapc
box -0.880um 4.120um 295.500um 4.380um
paint viali
box -0.880um -3.120um -0.620um 4.120um
paint mvptapc
box -0.880um -3.120um -0.620um 4.120um
paint viali
box 295.240um -3.120um 295.500um 4.120um
paint mvptapc
box 295.240um -3.120um 295.500um 4.120um
paint viali
# Label ports
box -2.000um -0.900um -1.500um -0.500um
label out0 FreeSans 0.2um 0 0 0 c metal2
port make 2
box -2.000um -1.700um -1.500um -1.300um
label out1 FreeSans 0.2um 0 0 0 c metal2
port make 3
box -2.000um -2.500um -1.500um -2.100um
label s FreeSans 0.2um 0 0 0 c metal2
port make 4
box -2.000um 3.100um -1.500um 3.500um
label in FreeSans 0.2um 0 0 0 c metal2
port make 1
box -0.500um -3.500um 0.500um -3.000um
label bulk FreeSans 0.2um 0 0 0 c metal1
port make 5
