# pnp_array_r8_dummy: magic_tcl() of the POR cell at commit fb90cab, which its layout must keep
# Place units
box 13.400um 13.400um 13.400um 13.400um
magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 xq0
box 6.700um 6.700um 6.700um 6.700um
magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 xq1_0
box 20.100um 20.100um 20.100um 20.100um
magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 xq1_1
box 20.100um 6.700um 20.100um 6.700um
magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 xq1_2
box 6.700um 20.100um 6.700um 20.100um
magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 xq1_3
box 13.400um 6.700um 13.400um 6.700um
magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 xq1_4
box 13.400um 20.100um 13.400um 20.100um
magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 xq1_5
box 6.700um 13.400um 6.700um 13.400um
magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 xq1_6
box 20.100um 13.400um 20.100um 13.400um
magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 xq1_7
box 0.000um 0.000um 0.000um 0.000um
magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 xdummy_0
box 6.700um 0.000um 6.700um 0.000um
magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 xdummy_1
box 13.400um 0.000um 13.400um 0.000um
magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 xdummy_2
box 20.100um 0.000um 20.100um 0.000um
magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 xdummy_3
box 26.800um 0.000um 26.800um 0.000um
magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 xdummy_4
box 0.000um 6.700um 0.000um 6.700um
magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 xdummy_5
box 26.800um 6.700um 26.800um 6.700um
magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 xdummy_6
box 0.000um 13.400um 0.000um 13.400um
magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 xdummy_7
box 26.800um 13.400um 26.800um 13.400um
magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 xdummy_8
box 0.000um 20.100um 0.000um 20.100um
magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 xdummy_9
box 26.800um 20.100um 26.800um 20.100um
magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 xdummy_10
box 0.000um 26.800um 0.000um 26.800um
magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 xdummy_11
box 6.700um 26.800um 6.700um 26.800um
magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 xdummy_12
box 13.400um 26.800um 13.400um 26.800um
magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 xdummy_13
box 20.100um 26.800um 20.100um 26.800um
magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 xdummy_14
box 26.800um 26.800um 26.800um 26.800um
magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 xdummy_15
# Merge collector rings
box 6.500um 0.130um 6.900um 33.370um
paint ptap
box 0.130um 6.500um 33.370um 6.900um
paint ptap
box 13.200um 0.130um 13.600um 33.370um
paint ptap
box 0.130um 13.200um 33.370um 13.600um
paint ptap
box 19.900um 0.130um 20.300um 33.370um
paint ptap
box 0.130um 19.900um 33.370um 20.300um
paint ptap
box 26.600um 0.130um 27.000um 33.370um
paint ptap
box 0.130um 26.600um 33.370um 27.000um
paint ptap
# Tie bases and collectors
box 13.600um 13.600um 13.950um 19.900um
paint viali
box 14.390um 14.400um 14.660um 19.100um
paint viali
box 13.600um 13.600um 19.900um 13.950um
paint viali
box 13.600um 13.600um 14.660um 19.900um
paint metal1
box 6.900um 6.900um 7.250um 13.200um
paint viali
box 7.690um 7.700um 7.960um 12.400um
paint viali
box 6.900um 6.900um 13.200um 7.250um
paint viali
box 6.900um 6.900um 7.960um 13.200um
paint metal1
box 20.300um 20.300um 20.650um 26.600um
paint viali
box 21.090um 21.100um 21.360um 25.800um
paint viali
box 20.300um 20.300um 26.600um 20.650um
paint viali
box 20.300um 20.300um 21.360um 26.600um
paint metal1
box 20.300um 6.900um 20.650um 13.200um
paint viali
box 21.090um 7.700um 21.360um 12.400um
paint viali
box 20.300um 6.900um 26.600um 7.250um
paint viali
box 20.300um 6.900um 21.360um 13.200um
paint metal1
box 6.900um 20.300um 7.250um 26.600um
paint viali
box 7.690um 21.100um 7.960um 25.800um
paint viali
box 6.900um 20.300um 13.200um 20.650um
paint viali
box 6.900um 20.300um 7.960um 26.600um
paint metal1
box 13.600um 6.900um 13.950um 13.200um
paint viali
box 14.390um 7.700um 14.660um 12.400um
paint viali
box 13.600um 6.900um 19.900um 7.250um
paint viali
box 13.600um 6.900um 14.660um 13.200um
paint metal1
box 13.600um 20.300um 13.950um 26.600um
paint viali
box 14.390um 21.100um 14.660um 25.800um
paint viali
box 13.600um 20.300um 19.900um 20.650um
paint viali
box 13.600um 20.300um 14.660um 26.600um
paint metal1
box 6.900um 13.600um 7.250um 19.900um
paint viali
box 7.690um 14.400um 7.960um 19.100um
paint viali
box 6.900um 13.600um 13.200um 13.950um
paint viali
box 6.900um 13.600um 7.960um 19.900um
paint metal1
box 20.300um 13.600um 20.650um 19.900um
paint viali
box 21.090um 14.400um 21.360um 19.100um
paint viali
box 20.300um 13.600um 26.600um 13.950um
paint viali
box 20.300um 13.600um 21.360um 19.900um
paint metal1
box 0.200um 0.200um 0.550um 6.500um
paint viali
box 0.990um 1.000um 1.260um 5.700um
paint viali
box 0.200um 0.200um 6.500um 0.550um
paint viali
box 0.200um 0.200um 1.260um 6.500um
paint metal1
box 6.900um 0.200um 7.250um 6.500um
paint viali
box 7.690um 1.000um 7.960um 5.700um
paint viali
box 6.900um 0.200um 13.200um 0.550um
paint viali
box 6.900um 0.200um 7.960um 6.500um
paint metal1
box 13.600um 0.200um 13.950um 6.500um
paint viali
box 14.390um 1.000um 14.660um 5.700um
paint viali
box 13.600um 0.200um 19.900um 0.550um
paint viali
box 13.600um 0.200um 14.660um 6.500um
paint metal1
box 20.300um 0.200um 20.650um 6.500um
paint viali
box 21.090um 1.000um 21.360um 5.700um
paint viali
box 20.300um 0.200um 26.600um 0.550um
paint viali
box 20.300um 0.200um 21.360um 6.500um
paint metal1
box 27.000um 0.200um 27.350um 6.500um
paint viali
box 27.790um 1.000um 28.060um 5.700um
paint viali
box 27.000um 0.200um 33.300um 0.550um
paint viali
box 27.000um 0.200um 28.060um 6.500um
paint metal1
box 0.200um 6.900um 0.550um 13.200um
paint viali
box 0.990um 7.700um 1.260um 12.400um
paint viali
box 0.200um 6.900um 6.500um 7.250um
paint viali
box 0.200um 6.900um 1.260um 13.200um
paint metal1
box 27.000um 6.900um 27.350um 13.200um
paint viali
box 27.790um 7.700um 28.060um 12.400um
paint viali
box 27.000um 6.900um 33.300um 7.250um
paint viali
box 27.000um 6.900um 28.060um 13.200um
paint metal1
box 0.200um 13.600um 0.550um 19.900um
paint viali
box 0.990um 14.400um 1.260um 19.100um
paint viali
box 0.200um 13.600um 6.500um 13.950um
paint viali
box 0.200um 13.600um 1.260um 19.900um
paint metal1
box 27.000um 13.600um 27.350um 19.900um
paint viali
box 27.790um 14.400um 28.060um 19.100um
paint viali
box 27.000um 13.600um 33.300um 13.950um
paint viali
box 27.000um 13.600um 28.060um 19.900um
paint metal1
box 0.200um 20.300um 0.550um 26.600um
paint viali
box 0.990um 21.100um 1.260um 25.800um
paint viali
box 0.200um 20.300um 6.500um 20.650um
paint viali
box 0.200um 20.300um 1.260um 26.600um
paint metal1
box 27.000um 20.300um 27.350um 26.600um
paint viali
box 27.790um 21.100um 28.060um 25.800um
paint viali
box 27.000um 20.300um 33.300um 20.650um
paint viali
box 27.000um 20.300um 28.060um 26.600um
paint metal1
box 0.200um 27.000um 0.550um 33.300um
paint viali
box 0.990um 27.800um 1.260um 32.500um
paint viali
box 0.200um 27.000um 6.500um 27.350um
paint viali
box 0.200um 27.000um 1.260um 33.300um
paint metal1
box 0.200um 32.950um 6.500um 33.300um
paint viali
box 6.900um 27.000um 7.250um 33.300um
paint viali
box 7.690um 27.800um 7.960um 32.500um
paint viali
box 6.900um 27.000um 13.200um 27.350um
paint viali
box 6.900um 27.000um 7.960um 33.300um
paint metal1
box 6.900um 32.950um 13.200um 33.300um
paint viali
box 13.600um 27.000um 13.950um 33.300um
paint viali
box 14.390um 27.800um 14.660um 32.500um
paint viali
box 13.600um 27.000um 19.900um 27.350um
paint viali
box 13.600um 27.000um 14.660um 33.300um
paint metal1
box 13.600um 32.950um 19.900um 33.300um
paint viali
box 20.300um 27.000um 20.650um 33.300um
paint viali
box 21.090um 27.800um 21.360um 32.500um
paint viali
box 20.300um 27.000um 26.600um 27.350um
paint viali
box 20.300um 27.000um 21.360um 33.300um
paint metal1
box 20.300um 32.950um 26.600um 33.300um
paint viali
box 27.000um 27.000um 27.350um 33.300um
paint viali
box 27.790um 27.800um 28.060um 32.500um
paint viali
box 27.000um 27.000um 33.300um 27.350um
paint viali
box 27.000um 27.000um 28.060um 33.300um
paint metal1
box 27.000um 32.950um 33.300um 33.300um
paint viali
# Join collector rails to the guard ring
box -0.900um 0.200um 34.400um 0.550um
paint metal1
box -0.900um 6.900um 34.400um 7.250um
paint metal1
box -0.900um 13.600um 34.400um 13.950um
paint metal1
box -0.900um 20.300um 34.400um 20.650um
paint metal1
box -0.900um 27.000um 34.400um 27.350um
paint metal1
box -0.900um 32.950um 34.400um 33.300um
paint metal1
# Short dummy emitters
box 1.200um 3.000um 1.900um 3.700um
paint metal1
box 7.900um 3.000um 8.600um 3.700um
paint metal1
box 14.600um 3.000um 15.300um 3.700um
paint metal1
box 21.300um 3.000um 22.000um 3.700um
paint metal1
box 28.000um 3.000um 28.700um 3.700um
paint metal1
box 1.200um 9.700um 1.900um 10.400um
paint metal1
box 28.000um 9.700um 28.700um 10.400um
paint metal1
box 1.200um 16.400um 1.900um 17.100um
paint metal1
box 28.000um 16.400um 28.700um 17.100um
paint metal1
box 1.200um 23.100um 1.900um 23.800um
paint metal1
box 28.000um 23.100um 28.700um 23.800um
paint metal1
box 1.200um 29.800um 1.900um 30.500um
paint metal1
box 7.900um 29.800um 8.600um 30.500um
paint metal1
box 14.600um 29.800um 15.300um 30.500um
paint metal1
box 21.300um 29.800um 22.000um 30.500um
paint metal1
box 28.000um 29.800um 28.700um 30.500um
paint metal1
# Guard ring
# p-tap guard ring on vss
box -0.900um -0.900um 34.400um -0.400um
paint ptap
box -0.900um -0.900um 34.400um -0.400um
paint locali
box -0.900um -0.900um 34.400um -0.400um
paint metal1
box -0.900um 33.900um 34.400um 34.400um
paint ptap
box -0.900um 33.900um 34.400um 34.400um
paint locali
box -0.900um 33.900um 34.400um 34.400um
paint metal1
box -0.900um -0.400um -0.400um 33.900um
paint ptap
box -0.900um -0.400um -0.400um 33.900um
paint locali
box -0.900um -0.400um -0.400um 33.900um
paint metal1
box 33.900um -0.400um 34.400um 33.900um
paint ptap
box 33.900um -0.400um 34.400um 33.900um
paint locali
box 33.900um -0.400um 34.400um 33.900um
paint metal1
box -0.780um -0.780um 34.280um -0.520um
paint ptapc
box -0.780um -0.780um 34.280um -0.520um
paint viali
box -0.780um 34.020um 34.280um 34.280um
paint ptapc
box -0.780um 34.020um 34.280um 34.280um
paint viali
box -0.780um -0.520um -0.520um 34.020um
paint ptapc
box -0.780um -0.520um -0.520um 34.020um
paint viali
box 34.020um -0.520um 34.280um 34.020um
paint ptapc
box 34.020um -0.520um 34.280um 34.020um
paint viali
# Route e1 on metal3
box 8.600um 8.600um 9.300um 10.300um
paint metal2
box 8.700um 8.700um 9.200um 9.200um
paint via1
box 8.700um 9.700um 9.200um 10.200um
paint via2
box 22.000um 22.000um 22.700um 23.700um
paint metal2
box 22.100um 22.100um 22.600um 22.600um
paint via1
box 22.100um 23.100um 22.600um 23.600um
paint via2
box 22.000um 8.600um 22.700um 10.300um
paint metal2
box 22.100um 8.700um 22.600um 9.200um
paint via1
box 22.100um 9.700um 22.600um 10.200um
paint via2
box 8.600um 22.000um 9.300um 23.700um
paint metal2
box 8.700um 22.100um 9.200um 22.600um
paint via1
box 8.700um 23.100um 9.200um 23.600um
paint via2
box 15.300um 8.600um 16.000um 10.300um
paint metal2
box 15.400um 8.700um 15.900um 9.200um
paint via1
box 15.400um 9.700um 15.900um 10.200um
paint via2
box 15.300um 22.000um 16.000um 23.700um
paint metal2
box 15.400um 22.100um 15.900um 22.600um
paint via1
box 15.400um 23.100um 15.900um 23.600um
paint via2
box 8.600um 15.300um 9.300um 17.000um
paint metal2
box 8.700um 15.400um 9.200um 15.900um
paint via1
box 8.700um 16.400um 9.200um 16.900um
paint via2
box 22.000um 15.300um 22.700um 17.000um
paint metal2
box 22.100um 15.400um 22.600um 15.900um
paint via1
box 22.100um 16.400um 22.600um 16.900um
paint via2
box 8.550um 9.550um 22.750um 10.350um
paint metal3
box 8.550um 22.950um 22.750um 23.750um
paint metal3
box 8.550um 9.550um 9.350um 23.750um
paint metal3
box 21.950um 9.550um 22.750um 23.750um
paint metal3
box 8.550um -1.900um 9.350um 10.350um
paint metal3
# Route e0 on metal2
box 17.550um 15.350um 18.150um 35.400um
paint metal2
box 17.600um 15.400um 18.100um 15.900um
paint via1
# Label ports
box 17.550um 34.900um 18.150um 35.400um
label e0 FreeSans 0.2um 0 0 0 c metal2
port make 1
box 8.550um -1.900um 9.350um -1.400um
label e1 FreeSans 0.2um 0 0 0 c metal3
port make 2
box -0.400um -0.900um 0.600um -0.400um
label vss FreeSans 0.2um 0 0 0 c metal1
port make 3
