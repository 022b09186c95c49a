* asar8 bench sources

* Supply and reference, VREF through its source resistance
vdd vdd 0 {vdd}
vref_src vref_src 0 {vref}
rref vref_src vref 20

* Clock at fclk, rising edges from 250 ns, through 50 Ohm
vclk clk_src 0 pulse(0 {vdd} {0.5/fclk} 1n 1n {0.5/fclk - 1n} {1/fclk})
rclk clk_src clk 50

* Bias current sunk from the pin by an NMOS mirror
iref 0 nref 4u
xnref nref nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsink ibias nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Outputs loaded by kit inverters, as in the microcontroller
.subckt output_load data7 data6 data5 data4 data3 data2 data1 data0 eoc vdd vss
x7 data7 vss vss vdd vdd open7 sky130_fd_sc_hd__inv_1
x6 data6 vss vss vdd vdd open6 sky130_fd_sc_hd__inv_1
x5 data5 vss vss vdd vdd open5 sky130_fd_sc_hd__inv_1
x4 data4 vss vss vdd vdd open4 sky130_fd_sc_hd__inv_1
x3 data3 vss vss vdd vdd open3 sky130_fd_sc_hd__inv_1
x2 data2 vss vss vdd vdd open2 sky130_fd_sc_hd__inv_1
x1 data1 vss vss vdd vdd open1 sky130_fd_sc_hd__inv_1
x0 data0 vss vss vdd vdd open0 sky130_fd_sc_hd__inv_1
xeoc eoc vss vss vdd vdd openeoc sky130_fd_sc_hd__inv_1
.ends output_load

* Outputs of the 10-bit converter, loaded the same way
.subckt output_load10 data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 eoc vdd vss
x9 data9 vss vss vdd vdd open9 sky130_fd_sc_hd__inv_1
x8 data8 vss vss vdd vdd open8 sky130_fd_sc_hd__inv_1
xlow data7 data6 data5 data4 data3 data2 data1 data0 eoc vdd vss output_load
.ends output_load10
