* asar10 converter top
.subckt asar10 vdd vss vref vin ibias clk pd res data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 eoc

* Control logic, 10 bits or 8 with res low
xlogic clk pd comp res sample reset_ref ref9 ref8 ref7 ref6 ref5 ref4 ref3 ref2 ref1 ref0
+ gnd9 gnd8 gnd7 gnd6 gnd5 gnd4 gnd3 gnd2 gnd1 gnd0 latch
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 eoc vdd vss sar_logic10

* Latch clock delay, as in asar8, to hold comp for 1 ns after the capturing edge at fast_hot
xdelay1 latch vss vss vdd vdd latch_delay1 sky130_fd_sc_hd__dlygate4sd3_1
xdelay2 latch_delay1 vss vss vdd vdd latch_delay2 sky130_fd_sc_hd__dlygate4sd3_1
xdelay3 latch_delay2 vss vss vdd vdd latch_delay3 sky130_fd_sc_hd__dlygate4sd3_1
xdelay4 latch_delay3 vss vss vdd vdd latch_late sky130_fd_sc_hd__dlygate4sd3_1

* Comparator and its bias
xcore z y latch_late comp bias vdd vss core
xbias ibias pd bias vdd vss bias

* Signal array on the eight upper bits, reset held off
xdac2 z ref9 ref8 ref7 ref6 ref5 ref4 ref3 ref2
+ gnd9 gnd8 gnd7 gnd6 gnd5 gnd4 gnd3 gnd2 vss vref vdd vss dac_array

* Reference array, MSB plate at VREF once sampling ends
xsampleb sample vss vss vdd vdd sample_b sky130_fd_sc_hd__inv_1
xdac1 y sample_b vss vss vss vss vss vss vss
+ sample vdd vdd vdd vdd vdd vdd vdd reset_ref vref vdd vss dac_array

* Two lowest bits on Y, plates down for a trial, with the trim that keeps Y at VREF/2
xlsb y ref1 ref0 gnd1 gnd0 sample vref vdd vss lsb_array

* Sampling switch and its dummy on Y
xswitch vin z sample vref vdd vss sample_switch
xdummy y y vss vref vdd vss sample_switch
.ends asar10
